#!/usr/bin/env python3
"""gl_spice: bq_ctrl's routed netlist in the kit's cell SPICE.

Reads the flow's routed Verilog (6_final.v: the logic, with the physical-only cells left out)
and its DEF (6_final.def: the decap cells, which carry devices, are taken from there), and
writes one subcircuit of sky130_fd_sc_hd__* instances:

    .subckt bq_ctrl VDD VSS CLK RST_N START MODE BS COUNT12 .. COUNT0 DONE BUSY LOOP_RST

Each instance takes its pins in the order of the kit's cell SPICE (sky130_fd_sc_hd.spice),
VGND and VNB on VSS, VPWR and VPB on VDD. Tap and fill cells have no devices there and are
left out (listed in a comment). An output pin left open gets a node of its own.

    python3 flow/gl_spice.py 6_final.v 6_final.def OUT.spice --run "TEXT"

Exits non-zero with a message on anything it can't read.
"""
import argparse
import os
import re
import sys

PORTS = (["CLK", "RST_N", "START", "MODE", "BS"] + [f"COUNT{i}" for i in range(12, -1, -1)]
         + ["DONE", "BUSY", "LOOP_RST"])
SUPPLY = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}
PREFIX = "sky130_fd_sc_hd__"


def fail(msg):
    sys.exit(f"gl_spice: {msg}")


def kit_pins(path):
    """{cell: [pin, ...]} and {cell: has devices} from the kit's cell SPICE."""
    pins, devices, cell = {}, {}, None
    with open(path) as f:
        for line in f:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                cell = words[1]
                pins[cell] = words[2:]
                devices[cell] = False
            elif words[0].lower() == ".ends":
                cell = None
            elif cell and words[0][0] in "XxMmRrCcDd":
                devices[cell] = True
    if not pins:
        fail(f"no .subckt in {path}")
    return pins, devices


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def tokens(text):
    """Verilog tokens; an escaped identifier keeps its backslash and loses its end space."""
    tok = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|\S")
    return tok.findall(text)


def node(net):
    """A SPICE node name for a Verilog bit: COUNT[3] -> COUNT3 at ports, else _ for brackets."""
    name = net[1:] if net.startswith("\\") else net
    m = re.fullmatch(r"COUNT\[(\d+)\]", name)
    if m:
        return f"COUNT{m.group(1)}"
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name


def parse_verilog(path):
    with open(path) as f:
        toks = tokens(strip_comments(f.read()))
    if "module" not in toks:
        fail(f"{path}: no module")
    i = toks.index("module")
    if toks[i + 1] != "bq_ctrl":
        fail(f"{path}: the module is {toks[i + 1]}, not bq_ctrl")
    if toks.count("module") != 1:
        fail(f"{path}: more than one module (a hierarchical netlist is not read)")
    j = toks.index(";", i)
    body = toks[j + 1:toks.index("endmodule")]
    decls, insts, k = {}, [], 0
    while k < len(body):
        t = body[k]
        end = body.index(";", k)
        stmt = body[k:end]
        k = end + 1
        if t in ("input", "output", "wire", "inout"):
            rng, names = None, []
            s = stmt[1:]
            if s and s[0] == "[":
                rng = (int(s[1]), int(s[3]))
                s = s[5:]
            names = [x for x in s if x != ","]
            for n in names:
                decls[n] = (t, rng)
        elif t == "assign":
            fail(f"{path}: an assign statement ({' '.join(stmt)}): ports joined without a cell are not handled")
        elif t.startswith(PREFIX):
            cell, inst = stmt[0], stmt[1]
            conns, m = {}, 2
            if stmt[m] != "(":
                fail(f"{path}: instance {inst}: unexpected {' '.join(stmt[:6])}")
            m += 1
            while m < len(stmt) - 1:
                if stmt[m] == ",":
                    m += 1
                    continue
                if stmt[m] != "." or stmt[m + 2] != "(":
                    fail(f"{path}: instance {inst}: connections are read by name only")
                pin = stmt[m + 1]
                close = stmt.index(")", m + 3)
                expr = stmt[m + 3:close]
                if not expr:
                    net = None
                elif len(expr) == 1:
                    net = expr[0]
                elif len(expr) == 4 and expr[1] == "[" and expr[3] == "]":
                    net = f"{expr[0]}[{expr[2]}]"
                else:
                    fail(f"{path}: instance {inst} pin {pin}: connection {' '.join(expr)} not read")
                if net is not None and "'" in net:
                    fail(f"{path}: instance {inst} pin {pin}: constant {net} (tie cells are expected)")
                conns[pin] = net
                m = close + 1
            insts.append((cell, inst, conns))
        else:
            fail(f"{path}: statement not read: {' '.join(stmt[:8])}")
    return decls, insts


def parse_def(path):
    """[(instance, master)] of the DEF's COMPONENTS."""
    comps = []
    with open(path) as f:
        text = f.read()
    m = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, flags=re.S | re.M)
    if not m:
        fail(f"{path}: no COMPONENTS section")
    for entry in m.group(2).split(";"):
        words = entry.split()
        if not words:
            continue
        if words[0] != "-" or len(words) < 3:
            fail(f"{path}: component not read: {entry.strip()[:60]}")
        comps.append((words[1], words[2]))
    if len(comps) != int(m.group(1)):
        fail(f"{path}: {len(comps)} components read, {m.group(1)} declared")
    return comps


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("verilog")
    ap.add_argument("def_file")
    ap.add_argument("out")
    ap.add_argument("--run", required=True, help="which run made the netlist (for the header)")
    ap.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", ""),
                    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    a = ap.parse_args()
    for p in (a.verilog, a.def_file, a.kit):
        if not os.path.isfile(p):
            fail(f"{p}: no such file")
    pins, devices = kit_pins(a.kit)
    decls, insts = parse_verilog(a.verilog)

    # the ports: names and directions as the macro's pin list gives them
    want = {"CLK": "input", "RST_N": "input", "START": "input", "MODE": "input", "BS": "input",
            "COUNT": "output", "DONE": "output", "BUSY": "output", "LOOP_RST": "output"}
    for name, kind in want.items():
        if name not in decls or decls[name][0] != kind:
            fail(f"{a.verilog}: port {name} is not an {kind}")
    if decls["COUNT"][1] != (12, 0):
        fail(f"{a.verilog}: COUNT is not [12:0]")
    extra = [n for n, (k, _) in decls.items() if k != "wire" and n not in want]
    if extra:
        fail(f"{a.verilog}: ports not in the macro's list: {extra}")

    lines, seen, used_cells = [], {}, {}
    for cell, inst, conns in insts:
        if cell not in pins:
            fail(f"{a.verilog}: {cell} ({inst}) is not in {a.kit}")
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            net = conns.get(pin)
            if net is None:
                nodes.append(node(f"nc_{inst}_{pin}"))
                continue
            n = node(net)
            if seen.setdefault(n, net) != net:
                fail(f"nets {seen[n]} and {net} both become node {n}")
            nodes.append(n)
        unknown = set(conns) - set(pins[cell])
        if unknown:
            fail(f"{a.verilog}: {inst} ({cell}) has pins {sorted(unknown)} that the kit's {cell} lacks")
        lines.append(f"x{node(inst)} {' '.join(nodes)} {cell}")
        used_cells[cell] = used_cells.get(cell, 0) + 1

    # physical-only cells from the DEF: decaps in, taps and fill (no devices) left out
    # Verilog escapes a name with a leading backslash, DEF each special character
    named = {inst[1:] if inst.startswith("\\") else inst for _, inst, _ in insts}
    left_out, decaps = {}, 0
    for inst, master in parse_def(a.def_file):
        if inst.replace("\\", "") in named:
            continue
        if master not in pins:
            fail(f"{a.def_file}: {master} ({inst}) is not in {a.kit}")
        if not devices[master]:
            left_out[master] = left_out.get(master, 0) + 1
            continue
        if set(pins[master]) - set(SUPPLY):
            fail(f"{a.def_file}: {inst} ({master}) has signal pins but is not in {a.verilog}")
        lines.append(f"x{node(inst)} {' '.join(SUPPLY[p] for p in pins[master])} {master}")
        used_cells[master] = used_cells.get(master, 0) + 1
        decaps += 1
    logic = len(insts)

    head = [
        "* bq_ctrl: conversion control, routed by the stock OpenROAD flow on sky130hd (gate level)",
        "* GENERATED, do not edit: written by flow/gl_spice.py (make flow, flow/ctrl_flow.sh)",
        f"* from {a.run}: 6_final.v (logic) and 6_final.def (decap cells)",
        "* instances of the kit's sky130_fd_sc_hd cells, pins in the kit's cell SPICE order;",
        "* VGND and VNB on VSS, VPWR and VPB on VDD; an open output pin has a node nc_* of its own",
        f"* {logic} logic cells, {decaps} decap cells; left out, as they have no devices: "
        + (", ".join(f"{n} {m}" for m, n in sorted(left_out.items())) or "none"),
        "* cells used: " + ", ".join(f"{m[len(PREFIX):]} {n}" for m, n in sorted(used_cells.items())),
    ]
    out = head + [".subckt bq_ctrl VDD VSS " + " ".join(PORTS)] + lines + [".ends bq_ctrl", ""]
    # wrap the long comment lines
    text = []
    for line in out:
        while line.startswith("*") and len(line) > 100:
            cut = line.rfind(", ", 0, 100) + 1
            if cut <= 3:
                cut = line.rfind(" ", 0, 100)
            if cut <= 3:
                break
            text.append(line[:cut].rstrip())
            line = "*  " + line[cut:].lstrip()
        text.append(line)
    with open(a.out, "w") as f:
        f.write("\n".join(text))
    print(f"gl_spice: {a.out}: {logic} logic cells, {decaps} decaps")


if __name__ == "__main__":
    main()
