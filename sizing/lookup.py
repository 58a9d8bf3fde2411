#!/usr/bin/env python3
"""Look up a device's operating point in the gm/ID tables (sizing/tables, from sizing.py).

    python3 sizing/lookup.py nfet tt --l 1 --vds 0.4 --gmid 15
    python3 sizing/lookup.py pfet_lvt ss_cold --l 2 --vds 0.3 --vgs 0.9

Prints, at that L (a table L), VDS (interpolated between table values) and gm/ID (on the
strong-inversion side of its peak) or VGS: ID per um of width, VGS, gm/ID, gm/gds and fT.
With --id it also gives the width for that drain current.
"""
import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))


def load(dev, corner):
    fn = os.path.join(HERE, "tables", f"{dev}_{corner}.csv")
    if not os.path.exists(fn):
        sys.exit(f"no table {fn}: run 'make tables'")
    # the first line says the table is generated; the second names the columns
    return np.genfromtxt(fn, delimiter=",", names=True, skip_header=1)


def point(t, l, vds, gmid=None, vgs=None):
    ls = np.unique(t["l_um"])
    if not np.any(np.isclose(ls, l)):
        sys.exit(f"L {l} um is not a table L: {', '.join('%g' % x for x in ls)}")
    sub = t[np.isclose(t["l_um"], l)]
    vdss = np.unique(sub["vds_v"])
    if not vdss[0] <= vds <= vdss[-1]:
        sys.exit(f"VDS {vds} V is outside the table ({vdss[0]:g} .. {vdss[-1]:g} V)")
    lo = vdss[vdss <= vds].max()
    hi = vdss[vdss >= vds].min()
    res = []
    for v in sorted({lo, hi}):
        c = sub[np.isclose(sub["vds_v"], v)]
        c = c[np.argsort(c["vgs_v"])]
        if gmid is not None:
            k = int(np.argmax(c["gm_id"]))
            side = c[k:]
            if not side["gm_id"].min() <= gmid <= side["gm_id"].max():
                sys.exit(f"gm/ID {gmid} is outside {side['gm_id'].min():.2f} .. {side['gm_id'].max():.2f} at L {l} VDS {v}")
            x = side["gm_id"][::-1]
            row = {n: np.interp(gmid, x, side[n][::-1]) for n in ("vgs_v", "id_a_per_um", "gm_gds", "ft_hz")}
            row["gm_id"] = gmid
        else:
            row = {n: np.interp(vgs, c["vgs_v"], c[n]) for n in ("id_a_per_um", "gm_id", "gm_gds", "ft_hz")}
            row["vgs_v"] = vgs
        res.append((v, row))
    if len(res) == 1:
        return res[0][1]
    (v0, r0), (v1, r1) = res
    w = (vds - v0) / (v1 - v0)
    return {n: r0[n] + w * (r1[n] - r0[n]) for n in r0}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("dev", choices=["nfet", "pfet", "nfet_lvt", "pfet_lvt"])
    ap.add_argument("corner", choices=["tt", "ss_cold", "ff_hot"])
    ap.add_argument("--l", type=float, required=True, help="channel length, um (a table L)")
    ap.add_argument("--vds", type=float, required=True, help="|VDS|, V")
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--gmid", type=float, help="gm/ID, 1/V")
    g.add_argument("--vgs", type=float, help="|VGS|, V")
    ap.add_argument("--id", type=float, help="drain current, A: prints the width")
    a = ap.parse_args()
    dev = a.dev.replace("fet", "fet_01v8", 1)
    r = point(load(dev, a.corner), a.l, a.vds, a.gmid, a.vgs)
    print(f"{dev} {a.corner} L {a.l:g} um VDS {a.vds:g} V: gm/ID {r['gm_id']:.2f} /V, "
          f"VGS {r['vgs_v']:.3f} V, ID/W {r['id_a_per_um']:.4g} A/um, gm/gds {r['gm_gds']:.1f}, "
          f"fT {r['ft_hz']/1e6:.1f} MHz")
    if a.id:
        print(f"  W for {a.id:g} A: {a.id / r['id_a_per_um']:.3g} um")


if __name__ == "__main__":
    main()
