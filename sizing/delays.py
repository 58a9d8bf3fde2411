#!/usr/bin/env python3
"""Delay tables for the quantiser (bq_cmp) and the clock generator (bq_clkgen).

For each locked corner's process, supply and resistor/capacitor corner (tt 1.8 V; ss 1.62 V,
high; ff 1.98 V, low), at the corner's own temperature and at -40 and 105 C, ngspice runs
scratch decks in a temporary folder with the kit's models (the continuous model files, as the
sign-off's header lists them) and standard-cell SPICE:

  StrongARM: bq_cmp fed by an ideal differential input at CM 0.8 V, clocked at 500 kHz; each
  clock has the next input of VIN (1 uV .. 100 mV), with alternating sign so that every
  decision flips the bit. delay_ns = CLK rising (VDD/2) to the later of Q and QB crossing
  VDD/2; right = 1 when the bit is the input's sign. reltol 1e-6 (a 1 uV decision).
  The regeneration time constant tau_ns is the slope of delay against ln(1/|vin|) over
  10 uV .. 1 mV.

  Clock generator: one gap stage as bq_clkgen has it (nor3_1 into 518 fF of cap_mim_m3_1,
  driven from CLK on one input, then its inv_1 sharpening pair): the stage's rise and fall
  delay (CLK at VDD/2 to the gap node at VDD/2), the gap node's 10 % to 90 % rise (the ramp
  the pair takes from it) and the stage's supply current at 500 kHz, caps' charge included;
  and bq_clkgen with 100 fF a phase: both gaps (group off to other group on, 10 % / 90 %
  levels, as in benches/clkgen.sp), D-phase lags, CHOP's margin to P1 rising (P1 at 10 %
  minus CHOP at VDD/2), P1 high time.

Writes sizing/tables/delays_strongarm.csv and sizing/tables/delays_clkgen.csv, each opening
with a line that says it is generated and by what.

Usage: python3 sizing/delays.py [--out sizing/tables] [-j 2]
"""
import argparse
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy import stats

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMB = f"{PDK_ROOT}/sky130A/libs.tech/combined"
SCHD = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# locked corners: process, supply, own temperature
CORNERS = {"tt": ("tt", 1.8, 27.0, "typical", "nom"), "ss_cold": ("ss", 1.62, -40.0, "high", "high"),
           "ff_hot": ("ff", 1.98, 105.0, "low", "low")}
STAGE_W = 16                 # cap_mim_m3_1 side of bq_clkgen's gap capacitor (518 fF)
TEMPS = [-40.0, 105.0]
VIN = [1e-6, 3e-6, 1e-5, 3e-5, 1e-4, 3e-4, 1e-3, 3e-3, 1e-2, 3e-2, 1e-1]
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def points():
    for name, (proc, vdd, t0, rc, rcp) in CORNERS.items():
        for t in sorted({t0, *TEMPS}):
            yield name, proc, vdd, t


def models(proc):
    """The kit's model files for a process, with the corner's resistor/capacitor set."""
    rc, rcp = {n[0]: (n[3], n[4]) for n in CORNERS.values()}[proc]
    L = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
         ".param process_mc_factor=1", ".param mismatch_factor=1",
         f".include {COMB}/continuous/parameters_fet_{proc}.spice",
         f".include {COMB}/continuous/parameters_res_{rcp}.spice",
         f".include {COMB}/continuous/parameters_cap_{rcp}.spice"]
    L += [f".include {COMB}/continuous/models_{m}.spice"
          for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    L += [f".include {COMB}/corners/{proc}.spice", f".include {COMB}/corners/{proc}/specialized_cells.spice",
          f".include {COMB}/rescap/res_{rc}__cap_{rc}.spice", f".include {COMB}/rescap/res_{rc}__cap_{rc}__lin.spice"]
    return L


def strongarm_deck(proc, vdd, temp):
    n = len(VIN)
    pwl, prev = ["0 0"], 0.0
    for k, v in enumerate(VIN):
        s = v if k % 2 == 0 else -v
        t = 0.5e-6 + 2e-6 * k
        pwl.append(f"{t:.4e} {prev:.3e} {t + 2e-9:.4e} {s:.3e}")
        prev = s
    L = ["bq_cmp delay against input", *models(proc), f".temp {temp}",
         f".include {ROOT}/cells/bq_cmp.spice",
         f"vdd vdd 0 {vdd}", "vrst rst 0 0",
         f"vclk clk 0 pulse(0 {vdd} 1u 2n 2n 0.998u 2u)",
         "vdm vdm 0 pwl(" + " ".join(pwl) + ")",
         "bp inp 0 v = 0.8 + 0.5*v(vdm)", "bn inn 0 v = 0.8 - 0.5*v(vdm)",
         "x1 vdd 0 inp inn clk rst q qb bq_cmp", "cq q 0 10f", "cqb qb 0 10f",
         # start the SR latch opposite to the first decision
         ".ic v(q)=0 v(qb)=" + str(vdd),
         ".option reltol=1e-6 vntol=1e-9 abstol=1e-15",
         f".tran 1n {2e-6 * n + 0.5e-6:.4e}", ".save v(clk) v(q) v(qb)",
         ".control", "run"]
    vh = vdd / 2
    for k in range(n):
        tr = 1e-6 + 2e-6 * k
        L += [f"let tq{k} = -1", f"let tb{k} = -1",
              f"meas tran tq{k} when v(q)={vh} cross=1 td={tr:.4e}",
              f"meas tran tb{k} when v(qb)={vh} cross=1 td={tr:.4e}",
              f"meas tran vq{k} find v(q) at={tr + 0.5e-6:.4e}",
              f"echo \"row {k} $&tq{k} $&tb{k} $&vq{k}\""]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


def clkgen_deck(proc, vdd, temp):
    L = ["bq_clkgen delays", *models(proc), f".temp {temp}", f".include {SCHD}",
         f".include {ROOT}/cells/bq_clkgen.spice",
         f"vdd vdd 0 {vdd}", f"vch vch 0 {vdd}",
         f"vclks clks 0 pulse(0 {vdd} 1u 2n 2n 0.998u 2u)", "rclk clks clk 50", "cclk clk 0 2p",
         f"ven en 0 {vdd}", f"vchen chop_en 0 pwl(0 0 0.5u 0 0.502u {vdd})",
         "x1 vdd 0 clk en chop_en p1 p1b p2 p2b p1d p1db p2d p2db chop chopb cmpclk bq_clkgen"]
    for k, node in enumerate("p1 p1b p2 p2b p1d p1db p2d p2db chop chopb".split()):
        L.append(f"cl{k} {node} 0 100f")
    L.append("cl10 cmpclk 0 10f")
    # gap stage alone: nor3_1 (CLK, 0, 0) into 518 fF, then the inv_1 pair
    L += ["xg clk 0 0 0 0 vch vch g sky130_fd_sc_hd__nor3_1",
          f"xk g 0 sky130_fd_pr__cap_mim_m3_1 w={STAGE_W} l={STAGE_W}",
          "xsa g 0 0 vch vch sa sky130_fd_sc_hd__inv_1",
          "xsb sa 0 0 vch vch sb sky130_fd_sc_hd__inv_1"]
    lo, hi, h = 0.1 * vdd, 0.9 * vdd, 0.5 * vdd
    L += [".option reltol=1e-4", ".tran 10n 5.9u",
          ".save v(clk) v(p1) v(p1b) v(p2) v(p2b) v(p1d) v(p1db) v(p2d) v(p2db) v(chop) v(g) i(vdd) i(vch)",
          ".control", "run"]
    # the stage rises when CLK falls, and falls when CLK rises
    L += [f"meas tran cr trig v(clk) val={h} fall=2 targ v(g) val={h} rise=2",
          f"meas tran cf trig v(clk) val={h} rise=2 targ v(g) val={h} fall=2",
          f"meas tran g10 when v(g)={lo} rise=2",
          f"meas tran g90 when v(g)={hi} rise=2",
          "let gr = g90 - g10",
          "meas tran ich avg i(vch) from=2u to=4u",
          "meas tran icg avg i(vdd) from=2u to=4u"]
    # one period: CLK rises at 3 us (gap A: P2 group off -> P1 group on), falls at 4 us (gap B)
    for tag, ts, offs, ons in (("a", 2.5e-6, ("p2", "p2d", "p2b", "p2db"), ("p1", "p1d", "p1b", "p1db")),
                               ("b", 3.5e-6, ("p1", "p1d", "p1b", "p1db"), ("p2", "p2d", "p2b", "p2db"))):
        for j, s in enumerate(offs):
            lv, ed = (hi, "rise") if s.endswith("b") else (lo, "fall")
            L.append(f"meas tran {tag}off{j} when v({s})={lv} {ed}=1 td={ts:.4e}")
        for j, s in enumerate(ons):
            lv, ed = (hi, "fall") if s.endswith("b") else (lo, "rise")
            L.append(f"meas tran {tag}on{j} when v({s})={lv} {ed}=1 td={ts:.4e}")
    L += [f"meas tran f1 when v(p1)={h} fall=1 td=3.5u", f"meas tran f1d when v(p1d)={h} fall=1 td=3.5u",
          f"meas tran f2 when v(p2)={h} fall=1 td=2.5u", f"meas tran f2d when v(p2d)={h} fall=1 td=2.5u",
          f"meas tran r1 when v(p1)={h} rise=1 td=2.5u",
          f"meas tran tch when v(chop)={h} cross=1 td=2.5u",
          f"meas tran r1lo when v(p1)={lo} rise=1 td=2.5u",
          "echo \"chain $&cr $&cf $&gr $&ich\"",
          "echo \"gapa $&aoff0 $&aoff1 $&aoff2 $&aoff3 $&aon0 $&aon1 $&aon2 $&aon3\"",
          "echo \"gapb $&boff0 $&boff1 $&boff2 $&boff3 $&bon0 $&bon1 $&bon2 $&bon3\"",
          "echo \"edges $&f1 $&f1d $&f2 $&f2d $&r1 $&tch $&r1lo $&icg\"",
          ".endc", ".end"]
    return "\n".join(L) + "\n"


def run(deck):
    with tempfile.TemporaryDirectory() as tmp:
        with open(os.path.join(tmp, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)
        path = os.path.join(tmp, "d.sp")
        with open(path, "w") as f:
            f.write(deck)
        r = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=tmp)
    out = r.stdout + r.stderr
    if r.returncode != 0 or "rror" in out:
        bad = [l for l in out.splitlines() if "rror" in l][:5]
        sys.exit("ngspice failed:\n" + "\n".join(bad) + "\n" + out[-1500:])
    return out


def lines(out, key):
    return [l.split()[1:] for l in out.splitlines() if l.startswith(key + " ")]


def strongarm(pt):
    name, proc, vdd, temp = pt
    out = run(strongarm_deck(proc, vdd, temp))
    rows = []
    for k, tq, tb, vq in lines(out, "row"):
        k = int(k)
        tr = 1e-6 + 2e-6 * k
        tq, tb, vq = float(tq), float(tb), float(vq)
        want = 1 if k % 2 == 0 else 0      # positive inputs at even k: Q = 1
        got = 1 if vq > 0.9 * vdd else (0 if vq < 0.1 * vdd else -1)
        ok = tq > tr and tb > tr and max(tq, tb) - tr < 0.9e-6
        d = (max(tq, tb) - tr) * 1e9 if ok else float("nan")
        rows.append((name, proc, vdd, temp, VIN[k], d, int(got == want)))
    if len(rows) != len(VIN):
        sys.exit(f"strongarm {name} {temp}: {len(rows)} of {len(VIN)} decisions read")
    x = [math.log(1 / r[4]) for r in rows if 1e-5 <= r[4] <= 1e-3 and r[6] == 1 and not math.isnan(r[5])]
    y = [r[5] for r in rows if 1e-5 <= r[4] <= 1e-3 and r[6] == 1 and not math.isnan(r[5])]
    tau = stats.linregress(x, y).slope if len(x) >= 3 else float("nan")
    return [r + (tau,) for r in rows]


def clkgen(pt):
    name, proc, vdd, temp = pt
    out = run(clkgen_deck(proc, vdd, temp))
    cr, cf, gr, ich = map(float, lines(out, "chain")[0])
    ga = list(map(float, lines(out, "gapa")[0]))
    gb = list(map(float, lines(out, "gapb")[0]))
    f1, f1d, f2, f2d, r1, tch, r1lo, icg = map(float, lines(out, "edges")[0])
    return [(name, proc, vdd, temp,
             cr * 1e9, cf * 1e9, gr * 1e9, -ich * 1e9,
             (min(ga[4:]) - max(ga[:4])) * 1e9, (min(gb[4:]) - max(gb[:4])) * 1e9,
             (f1d - f1) * 1e9, (f2d - f2) * 1e9, (r1lo - tch) * 1e9, (f1 - r1) * 1e9,
             -icg * 1e6)]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "sizing", "tables"))
    ap.add_argument("-j", type=int, default=2, help="ngspice runs at a time")
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    pts = list(points())
    with ThreadPoolExecutor(a.j) as ex:
        sa = list(ex.map(strongarm, pts))
        cg = list(ex.map(clkgen, pts))
    fn = os.path.join(a.out, "delays_strongarm.csv")
    with open(fn, "w") as f:
        f.write("# generated by sizing/delays.py (ngspice: bq_cmp, ideal input at CM 0.8 V, 500 kHz, "
                "10 fF a side; delay = CLK to the later of Q, QB at VDD/2); do not edit\n")
        f.write("corner,process,vdd_v,temp_c,vin_v,delay_ns,right,tau_ns\n")
        for rows in sa:
            for r in rows:
                f.write("%s,%s,%g,%g,%.0e,%.4g,%d,%.4g\n" % r)
    print(f"wrote {fn}")
    fn = os.path.join(a.out, "delays_clkgen.csv")
    with open(fn, "w") as f:
        f.write("# generated by sizing/delays.py (ngspice: bq_clkgen's gap stage, nor3_1 into 518 fF "
                "cap_mim_m3_1 and its inv_1 pair, and bq_clkgen, 100 fF a phase, 500 kHz); do not edit\n")
        f.write("corner,process,vdd_v,temp_c,stage_rise_ns,stage_fall_ns,stage_ramp_ns,"
                "stage_na,gap_p2off_p1on_ns,gap_p1off_p2on_ns,p1d_lag_ns,p2d_lag_ns,"
                "chop_to_p1_ns,p1_high_ns,clkgen_ua\n")
        for rows in cg:
            for r in rows:
                f.write("%s,%s,%g,%g,%.4g,%.4g,%.4g,%.4g,%.4g,%.4g,%.4g,%.4g,%.4g,%.5g,%.4g\n" % r)
    print(f"wrote {fn}")


if __name__ == "__main__":
    main()
