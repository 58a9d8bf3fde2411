"""Block runs that give the model its parameters (architecture, Modulator and Error budget).

Each function writes one plain ngspice deck into the run folder, runs it on one thread with the
corner's header ($SIGNOFF_HEADER: models, process, mismatch seed) and the listed cells
($SIGNOFF_NETLIST), and reads back `name = value` lines. Nothing is typed in: every figure
below comes from a simulation of the product's cells at this corner and sample.

    chain(...)       PTAT -> DAC -> S2D: the sampled input Vin(T, VDD, code), from transients
                     that start the chain with its own start-up (a supply ramp), with the
                     switched Cs1 of integrator 1 loading VINP/VINN (design review R4)
    ota1(...)        OTA1's DC gain at each temperature (design review R2), its input-referred
                     white noise (.noise) and its unity-gain frequency with its load
    comparator(...)  bq_cmp's offset and hysteresis from a staircase input at 500 kHz
    capacitors()     the modulator's capacitor ratios, read from the bq_sdm netlist

A simulation that fails, or a figure that is missing, raises BlockRunError: the command that
called it exits non-zero (a check that can't run fails).
"""
import os
import re
import subprocess

import numpy as np

from trim.bq_trim import dac_gain

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

T_CLK = 2e-6


class BlockRunError(RuntimeError):
    pass


def _env(name):
    value = os.environ.get(name)
    if not value:
        raise BlockRunError(f"${name} is not set: run through signoff (a command bench)")
    return value


def inline_deck(path, seen=()):
    """The deck at PATH with its project .include files inlined (paths from the project's
    root, $ROOT replaced); an include that is not a project file (one the run folder holds)
    stays as written."""
    out = []
    for line in open(path):
        tok = line.split()
        if tok and tok[0].lower() == ".include" and not os.path.isabs(tok[1]) \
                and os.path.exists(os.path.join(ROOT, tok[1])):
            inc = os.path.join(ROOT, tok[1])
            if inc in seen:
                raise BlockRunError(f"{inc} includes itself")
            out.append(inline_deck(inc, seen + (inc,)))
        else:
            out.append(line.replace("$ROOT", ROOT))
    return "".join(out)


def run_deck(name, body, workdir):
    """Write deck NAME.sp (header and cells included), run ngspice, return its figures."""
    header = _env("SIGNOFF_HEADER")
    netlist = _env("SIGNOFF_NETLIST")
    return run_file(name, f"{name}: block run for the model\n.include {header}\n"
                          f".include {netlist}\n{body}\n.end\n", workdir)


def bench_deck(name, workdir):
    """Run benches/NAME.sp, its project includes inlined, with the header and cells after its
    title line; return its figures."""
    title, rest = inline_deck(os.path.join(ROOT, "benches", name + ".sp")).split("\n", 1)
    header = _env("SIGNOFF_HEADER")
    netlist = _env("SIGNOFF_NETLIST")
    return run_file(name, f"{title}\n.include {header}\n.include {netlist}\n{rest}", workdir)


def run_file(name, deck, workdir):
    """Write DECK to NAME.sp in WORKDIR, run ngspice, keep NAME.log, return the figures it
    printed; an exit status, an error line or an aborted simulation raises BlockRunError."""
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    proc = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(workdir, name + ".log"), "w") as f:
        f.write(log)
    if proc.returncode != 0:
        raise BlockRunError(f"{name}: ngspice exited {proc.returncode} (see {name}.log)")
    for line in log.splitlines():
        if (re.search(r"\berror\b", line, re.I) and "gmin" not in line.lower()) \
                or re.search(r"simulations? (aborted|interrupted)", line, re.I):
            raise BlockRunError(f"{name}: ngspice error: {line.strip()}")
    figs = {}
    for line in log.splitlines():
        m = FIG.match(line)
        if m:
            figs[m.group(1).lower()] = float(m.group(2))
    return figs


def _need(figs, key, deck):
    if key not in figs:
        raise BlockRunError(f"{deck}: figure {key} missing (see {deck}.log)")
    return figs[key]


# ---------------------------------------------------------------------------------------------
# PTAT -> DAC -> S2D: Vin against temperature, supply and code

# The core is self-biased with a start-up latch, so a DC operating point found from scratch
# can land on another branch (its zero state, or the start-up engaged), and DC sweeps of
# temperature jump between branches (design-failure notes, the model's chain runs). The
# chain is therefore run as the product starts: a transient from a supply ramp at each
# temperature and supply, read once settled. Each code the trim writes is run as written:
# the settled chain at 27 C, code 32, with the new code applied (by superposition of single
# bits the code steps come out up to 0.3 LSB off, as the bits share nodes).
SETTLE = 600e-6          # from the supply ramp: the DAC's low-bit line starts in about 500 us
TEMPS = (-40, 0, 27, 65, 105)
SUPPLY_TEMPS = (-40, 27, 105)
SUPPLIES = (1.62, 1.8, 1.98)
CHAIN = """xptat vdd 0 iptat ib1 ib2 vcms bq_ptat
* the bias outputs end in diodes as in the consumers (OTA1 1 uA, OTA2 0.5 uA)
xd1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac vdd 0 iptat idac t5 t4 t3 t2 t1 t0 bq_dac
xs2d vdd 0 idac vinp vinn vcms bq_s2d
* trim bits from the code as a number, at the supply's logic level
"""
for _b in range(6):
    CHAIN += (f"bt{_b} t{_b} 0 v = v(vdd)*(floor((v(code)+0.5)/{2 ** _b}) - "
              f"2*floor((v(code)+0.5)/{2 ** (_b + 1)}))\n")


def _points(vdd_nom):
    pts = [(t, vdd_nom) for t in TEMPS]
    pts += [(t, v) for t in SUPPLY_TEMPS for v in SUPPLIES if abs(v - vdd_nom) > 1e-9]
    return pts


def chain_start_deck(vdd_nom):
    """Transients from a 10 us supply ramp at code 32, one for each (temperature, supply)."""
    lines = ["vsup sup 0 {vdd}", "vramp ramp 0 pwl(0 0 10u 1)",
             "bvdd vdd 0 v = v(sup)*v(ramp)", "vcode code 0 32", CHAIN, ".option method=gear",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for i, (temp, v) in enumerate(_points(vdd_nom)):
        lines += [f"option temp={temp}", f"alter vsup dc={v}",
                  f"tran 1u {SETTLE:.9g} {SETTLE - 105e-6:.9g} 2u uic",
                  "let vin = v(vinp) - v(vinn)",
                  f"meas tran a_{i} find vin at={SETTLE - 100e-6:.9g}",
                  f"meas tran b_{i} find vin at={SETTLE - 1e-9:.9g}"]
        if abs(temp - 27) < 1e-9 and abs(v - vdd_nom) < 1e-9:
            lines.append("wrdata chain_state.txt all")
        lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines)


def _state_at_end(path):
    with open(path) as f:
        names = f.readline().split()
        rows = np.loadtxt(f)
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise BlockRunError(f"{path}: unreadable state")
    out = {}
    for name, val in zip(names[1:], rows[-1, 1:]):
        if "(" in name or "#" in name or name in ("vin", "time", "vdd", "code", "sup", "ramp"):
            continue
        out[name] = val
    return out


CODE_SETTLE = 400e-6    # after the code is written: the bits' cascode nodes carry nA (about 250 us)


def chain_code_deck(temp, vdd, state, code):
    """The chain at 27 C started from the settled transient's state at code 32 (.ic on every
    node but the code's), the new code written at t = 0; read after CODE_SETTLE, with a check
    that it no longer moves. A transient, not an operating point: from code 32, an operating
    point at code 31 (every bit flipped) fell to the core's zero state."""
    skip = {f"t{b}" for b in range(6)} | {f"xdac.tb{b}" for b in range(6)}
    ic = [f"v({n})={v:.6f}" for n, v in state.items() if n not in skip]
    lines = [f"vdd vdd 0 {vdd}", f"vcode code 0 {code}", CHAIN]
    for i in range(0, len(ic), 6):
        lines.append((".ic " if i == 0 else "+ ") + " ".join(ic[i:i + 6]))
    lines += [".option method=gear", ".control", "set num_threads=1", f"option temp={temp}",
              f"tran 0.2u {CODE_SETTLE:.9g} 0 2u uic", "let vin = v(vinp) - v(vinn)",
              f"meas tran vin_a find vin at={CODE_SETTLE * 0.75:.9g}",
              f"meas tran vin_code find vin at={CODE_SETTLE - 1e-9:.9g}", ".endc"]
    return "\n".join(lines)


def chain_code(ch, code, workdir):
    """Vin at a trim code at 27 C and the nominal supply, as the trim writes it: the settled
    chain at code 32 with the new code written, read once it has settled (CODE_SETTLE). The
    value must lie within 3 % of the DAC's law g(code) / g(32) of code 32's, or the run
    fails (a core that dropped out, or a bit that did not steer)."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code <= 63):
        raise BlockRunError(f"chain code {code!r}: not a code of 0 .. 63")
    code = int(code)
    if code in ch["codes"]:
        return ch["codes"][code]
    sub = os.path.join(workdir, f"chain_code_{code}")
    os.makedirs(sub, exist_ok=True)
    figs = run_deck("chain_code", chain_code_deck(27, ch["vdd_nom"], ch["state"], code), sub)
    a = _need(figs, "vin_a", "chain_code")
    v = _need(figs, "vin_code", "chain_code")
    law = dac_gain(code) / dac_gain(32)
    if abs(v / (ch["v27"] * law) - 1) > 0.03:
        raise BlockRunError(f"chain code {code}: Vin {v:.5f} V against {ch['v27'] * law:.5f} V "
                            f"from the DAC's law: the chain left its operating branch")
    if abs(v / a - 1) > 2e-5:
        raise BlockRunError(f"chain code {code}: Vin still moves {abs(v / a - 1) * 100:.4f} % "
                            f"over the last {CODE_SETTLE * 0.25 * 1e6:.0f} us")
    ch["codes"][code] = v
    return v


def chain(vdd_nom, workdir):
    """Vin (unloaded) at code 32 against temperature and supply, from transients started by a
    supply ramp, and the settled state at 27 C that seeds the code runs (chain_code).

    Returns {'vin': {vdd: [...]}, 'vin_temps': {vdd: [...]}, 'codes': {code: Vin at 27 C and
    the nominal supply}, 'state', 'vdd_nom', 'v27'}."""
    pts = _points(vdd_nom)
    figs = run_deck("chain_start", chain_start_deck(vdd_nom), workdir)
    out = {"vin": {}, "vin_temps": {}, "codes": None}
    for i, (temp, v) in enumerate(pts):
        a, b = _need(figs, f"a_{i}", "chain_start"), _need(figs, f"b_{i}", "chain_start")
        if b < 0.05 or abs(b / a - 1) > 2e-4:
            raise BlockRunError(f"chain at {temp} C, {v} V: VIN {b:.5f} V moved "
                                f"{abs(b / a - 1) * 100:.4f} % in the last 100 us: not settled or not started")
        key = round(v, 3)
        out["vin"].setdefault(key, []).append(b)
        out["vin_temps"].setdefault(key, []).append(temp)
    out["state"] = _state_at_end(os.path.join(workdir, "chain_state.txt"))
    out["vdd_nom"] = vdd_nom
    out["v27"] = out["vin"][round(vdd_nom, 3)][TEMPS.index(27)]
    out["codes"] = {32: out["v27"]}
    return out


def vin_at(ch, code, vdd, temp, workdir=None):
    """Vin at a code, supply and temperature. Code 32 at the corner's own supply along
    temperature (a cubic in Vin/T through the five temperatures run); another supply scales
    it by its ratio to the corner's supply, interpolated over the three temperatures where
    both were run; a code scales it by its ratio to code 32 at 27 C (run by chain_code, a
    transient from code 32's settled state, when first asked for). The DAC's code ratios are taken at 27 C: their drift with
    temperature is not simulated (the signal-chain mirrors' drift is, in code 32's runs)."""
    nom = round(ch["vdd_nom"], 3)
    t_n = np.array(ch["vin_temps"][nom], float)
    v_n = np.array(ch["vin"][nom])
    coef = np.polyfit(t_n, v_n / (t_n + 273.15), min(3, len(t_n) - 1))
    base = np.polyval(coef, temp) * (temp + 273.15)
    key = round(vdd, 3)
    if key not in ch["vin"]:
        raise BlockRunError(f"no chain run at {vdd} V")
    if key != nom:
        t_s = ch["vin_temps"][key]
        ratio = [ch["vin"][key][j] / v_n[list(t_n).index(t)] for j, t in enumerate(t_s)]
        base *= float(np.polyval(np.polyfit(t_s, ratio, min(2, len(t_s) - 1)), temp))
    if code not in ch["codes"]:
        if workdir is None:
            raise BlockRunError(f"code {code} was not run")
        chain_code(ch, code, workdir)
    return float(base * ch["codes"][code] / ch["codes"][32])


# ---------------------------------------------------------------------------------------------
# S2D input load: bq_s2d driving integrator 1's switched Cs1

LOAD_CLOCKS = 16
T_CLK = 2e-6


def load_deck(temps):
    lines = [
        "vdd vdd 0 {vdd}",
        "* an ideal PTAT current in place of the DAC's, 2 uA at 27 C, and IBAUX 0.5 uA",
        "bidac vdd idac i = 2e-6*(temper + 273.15)/300.15",
        "bibx vdd vcms i = 0.5e-6*(temper + 273.15)/300.15",
        "xs2d vdd 0 idac vinp vinn vcms bq_s2d",
        "* integrator 1's input branch as in bq_sdm: Cs1 (8 units a side) sampled on P1D from",
        "* VINP/VINN with its top plate at the summing node (VCM, 0.45 VDD), shorted on P2D",
        "bvcm vcmi 0 v = 0.45*v(vdd)",
        "xcsp vcmi b1p bq_sdm_c8",
        "xcsn vcmi b1n bq_sdm_c8",
        "* bq_sdm's transmission gates are a few kohm: ideal switches of 5 kohm",
        ".model swm sw vt=0.5 vh=0 ron=5k roff=1e12",
        "s1p vinp b1p p1d 0 swm",
        "s1n vinn b1n p1d 0 swm",
        "s2 b1p b1n p2d 0 swm",
        "* P1D for 0.95 us of each 2 us, P2D in the other half, from 10 us on",
        "vp1d p1d 0 pulse(0 1 10u 2n 2n 0.946u 2u)",
        "vp2d p2d 0 pulse(0 1 11u 2n 2n 0.946u 2u)",
        f".include {ROOT}/cells/bq_sdm.spice",
        ".option method=gear",
        ".control",
        "set num_threads=1",
    ]
    t_end = 10e-6 + LOAD_CLOCKS * T_CLK
    for i, temp in enumerate(temps):
        lines += [f"option temp={temp}", f"tran 20n {t_end:.9g}", "let vin = v(vinp) - v(vinn)",
                  f"meas tran dc_{i} find vin at=9.9u"]
        for c in range(LOAD_CLOCKS // 2, LOAD_CLOCKS):
            lines.append(f"meas tran s{c}_{i} find vin at={10e-6 + c * T_CLK + 0.946e-6:.9g}")
    lines.append(".endc")
    return "\n".join(lines)


def s2d_load(temps, workdir):
    """The sampled Vin over the unloaded Vin, at each temperature (design review R4)."""
    figs = run_deck("s2d_load", load_deck(temps), workdir)
    out = []
    for i, temp in enumerate(temps):
        dc = _need(figs, f"dc_{i}", "s2d_load")
        sampled = [_need(figs, f"s{c}_{i}", "s2d_load") for c in range(LOAD_CLOCKS // 2, LOAD_CLOCKS)]
        if abs(sampled[-1] / sampled[0] - 1) > 2e-4:
            raise BlockRunError(f"s2d_load at {temp} C: the sampled input still moves")
        out.append(float(np.mean(sampled) / dc))
    return {"temps": list(temps), "factor": out}


# ---------------------------------------------------------------------------------------------
# OTA1: DC gain against temperature, input-referred noise, unity-gain frequency

def ota1_deck(temps):
    lines = [
        "vdd vdd 0 {vdd}",
        "vcmo cmo 0 0.8",
        "* PTAT bias as bq_ptat gives it, 1.0 uA at 27 C",
        "bib vdd ib i = 1e-6*(temper + 273.15)/300.15",
        "* static P1, chopper straight",
        "vp1 p1 0 {vdd}", "vp1b p1b 0 0", "vp2 p2 0 0", "vp2b p2b 0 {vdd}",
        "vch chop 0 0", "vchb chopb 0 {vdd}",
        "xdut vdd 0 inp inn op on ib cmo p1 p2 p1b p2b chop chopb bq_ota1",
        "* integrator 2's sampling caps and wiring as the load, 1 pF a side (architecture)",
        "clp op 0 1p", "cln on 0 1p",
        "* DC feedback through 1e15 H, AC input through 1 F",
        "lfp on inp 1e15", "lfn op inn 1e15",
        "vin vi 0 dc 0 ac 1",
        "ein vin2 0 vi 0 -1",
        "cip vi inp 1", "cin vin2 inn 1",
        "* CMC at the CMFB's steady state",
        "bcmc cmx 0 v = (v(op) + v(on))/2 - v(cmo) + v(ib)",
        "lcmc xdut.cmc cmx 1e15",
        ".option itl1=1000 gminsteps=100",
        ".nodeset v(ib)=0.6 v(xdut.cmc)=0.6 v(inp)=0.8 v(inn)=0.8 v(op)=0.8 v(on)=0.8",
        ".control",
        "set num_threads=1",
    ]
    for i, temp in enumerate(temps):
        lines += [
            f"option temp={temp}",
            "op",
            "ac dec 10 1 100meg",
            "let a = mag((v(op) - v(on))/(v(inp) - v(inn)))",
            f"meas ac gain_{i} find a at=10",
            f"meas ac fu_{i} when a=1 fall=1",
        ]
    # noise at the first temperature listed (the corner's own): white part at 100 kHz, where
    # chopping has moved the flicker noise away (fs/2 = 250 kHz is the chopper's frequency)
    lines += [
        f"option temp={temps[0]}",
        "noise v(op,on) vin lin 3 90k 110k",
        "setplot previous",
        "let sin = inoise_spectrum[1]",
        "echo \"sin100k = $&sin\"",
        ".endc",
    ]
    return "\n".join(lines)


def ota1(temps, workdir):
    figs = run_deck("ota1", ota1_deck(temps), workdir)
    gains = []
    fus = []
    for i, temp in enumerate(temps):
        g = _need(figs, f"gain_{i}", "ota1")
        if not g > 1:
            raise BlockRunError(f"ota1 at {temp} C: gain {g}")
        gains.append(g)
        fus.append(_need(figs, f"fu_{i}", "ota1"))
    s = _need(figs, "sin100k", "ota1")
    return {"temps": list(temps), "gain": gains, "fu_hz": fus, "noise_v_rthz": s,
            "noise_temp": temps[0]}


# ---------------------------------------------------------------------------------------------
# Comparator offset and hysteresis

CMP_STEP = 2e-3
CMP_SPAN = 60e-3


def comparator_deck():
    n = int(round(CMP_SPAN / CMP_STEP))
    levels = [(-n + k) * CMP_STEP for k in range(2 * n + 1)]
    levels = levels + levels[::-1][1:]
    # one level a clock, changed in the clock's low half (decisions on the rising edge at 1 us)
    pts = []
    for k, lv in enumerate(levels):
        t0 = k * T_CLK
        pts += [(t0 + 1e-9 if k else 0, lv), (t0 + T_CLK * 0.25, lv)]
    pwl = " ".join(f"{t:.9g} {v:.6g}" for t, v in pts)
    lines = [
        "vdut vdut 0 {vdd}",
        "xdut vdut 0 inp inn clk rst q qb bq_cmp",
        "cq q 0 10f", "cqb qb 0 10f",
        "vclk clk 0 pulse(0 {vdd} 1u 2n 2n 0.998u 2u)",
        "vrst rst 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)",
        f"vdm vdm 0 pwl({pwl})",
        "* integrator 2's output common mode, 0.8 V",
        "bsp inp 0 v = 0.8 + 0.5*v(vdm)",
        "bsn inn 0 v = 0.8 - 0.5*v(vdm)",
        ".option method=gear",
        ".control",
        "set num_threads=1",
        f"tran 2n {len(levels) * T_CLK:.9g}",
        "let d = v(q) - v(qb)",
    ]
    for k in range(len(levels)):
        lines.append(f"meas tran q{k} find d at={k * T_CLK + 1.8e-6:.9g}")
    lines.append(".endc")
    return "\n".join(lines), levels


def comparator(workdir):
    body, levels = comparator_deck()
    figs = run_deck("comparator", body, workdir)
    bits = [_need(figs, f"q{k}", "comparator") > 0 for k in range(len(levels))]
    n = len(levels) // 2
    up_lv, up_b = levels[:n + 1], bits[:n + 1]
    dn_lv, dn_b = levels[n:], bits[n:]
    # near its threshold the latch repeats or alternates its last decisions (its nodes keep
    # some charge through reset), so the threshold is a band: going up, the level from which
    # every decision is a one; going down, the level from which every decision is a zero
    th_up = next((up_lv[i] for i in range(len(up_b)) if all(up_b[i:])), None)
    th_down = next((dn_lv[i] for i in range(len(dn_b)) if not any(dn_b[i:])), None)
    if th_up is None or th_down is None or up_b[0] or dn_b[-1]:
        raise BlockRunError(f"comparator: no threshold inside +-{CMP_SPAN * 1e3:.0f} mV "
                            f"(see comparator.log)")
    t_up = th_up - CMP_STEP / 2
    t_down = th_down + CMP_STEP / 2
    return {"offset_v": 0.5 * (t_up + t_down), "hysteresis_v": max(t_up - t_down, 0.0),
            "step_v": CMP_STEP}


# ---------------------------------------------------------------------------------------------
# Capacitor ratios from the bq_sdm netlist

def _model_of(tokens):
    """The subcircuit an instance line names: its last token that is not a parameter."""
    return [t for t in tokens[1:] if "=" not in t][-1]


def capacitors():
    """Unit counts of each capacitor of bq_sdm (its cap_mim_m3_1 units are equal, so the
    ratios are unit counts). Mismatch between units is not in these ratios."""
    path = os.path.join(ROOT, "cells", "bq_sdm.spice")
    text = open(path).read()
    subckts = {}
    cur = None
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            cur = tok[1]
            subckts[cur] = []
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur and tok[0][0].lower() == "x":
            subckts[cur].append(tok)

    def units(name):
        if name == "sky130_fd_pr__cap_mim_m3_1":
            return 1
        if name not in subckts:
            return 0
        return sum(units(_model_of(t)) for t in subckts[name])

    # each capacitor by the nodes it joins (its top plate first), summed over instances
    need = {"cs1": ("T1P", "B1P"), "cr1": ("T1P", "R1P"), "cf1": ("S1N", "X1P"),
            "cs2": ("T2P", "B2P"), "cr2": ("T2P", "R2P"), "cf2": ("S2N", "X2P")}
    out = {}
    for key, nodes in need.items():
        n = sum(units(_model_of(t)) for t in subckts.get("bq_sdm", [])
                if [x.upper() for x in t[1:3]] == list(nodes))
        if n <= 0:
            raise BlockRunError(f"bq_sdm: no capacitor units from {nodes[0]} to {nodes[1]}")
        out[key] = n
    return out
