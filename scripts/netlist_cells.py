#!/usr/bin/env python3
"""Write a SPICE subcircuit of kit standard cells from a Yosys netlist.

Reads the output of `write_verilog -noattr` (one flat module, kit cells with named
connections) and writes `.subckt MODULE <ports> vdd vss`, each cell instance connected in the
port order of the kit's own SPICE `.subckt` line, with VGND/VNB tied to vss and VPWR/VPB to vdd.
Yosys's own write_spice guesses the order of cells it has no module for and drops their supply
pins; this writer reads the order from the kit instead.

Usage: netlist_cells.py MAPPED.v KIT.spice OUT.spice
"""
import re
import sys

SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}


class NetlistError(Exception):
    pass


def kit_ports(spice_text):
    """Port order of every .subckt in the kit SPICE text: {name: [ports]}."""
    ports = {}
    for line in spice_text.splitlines():
        m = re.match(r"\s*\.subckt\s+(\S+)\s+(.*)$", line, re.I)
        if m:
            ports[m.group(1)] = [p for p in m.group(2).split() if "=" not in p]
    return ports


def _net(expr):
    expr = expr.strip()
    if expr.startswith("\\"):
        expr = expr[1:].strip()
    if re.fullmatch(r"1'[bh]1", expr):
        raise NetlistError("constant 1 on a cell pin: map it to a tie cell (hilomap)")
    if re.fullmatch(r"1'[bh]0", expr):
        raise NetlistError("constant 0 on a cell pin: map it to a tie cell (hilomap)")
    if not re.fullmatch(r"[A-Za-z_][\w$.\[\]]*", expr):
        raise NetlistError(f"cannot read net expression {expr!r}")
    return expr.replace("[", "_").replace("]", "_").replace("$", "_")


def parse_module(verilog_text):
    """(name, ports, instances) of the one module; instances are (cell, inst, {pin: net})."""
    text = re.sub(r"/\*.*?\*/", "", verilog_text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    m = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule", text, re.S)
    if not m:
        raise NetlistError("no module found")
    name, portlist, body = m.group(1), m.group(2), m.group(3)
    ports = [p.strip() for p in portlist.split(",") if p.strip()]
    if re.search(r"^\s*assign\b", body, re.M):
        raise NetlistError("the netlist has assign statements: buffer them (insbuf) before writing")
    instances = []
    for im in re.finditer(r"\b(sky130_\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", body, re.S):
        cell, inst, conns = im.group(1), im.group(2).lstrip("\\"), im.group(3)
        pins = {}
        for cm in re.finditer(r"\.(\w+)\s*\(([^()]*)\)", conns):
            pins[cm.group(1)] = _net(cm.group(2))
        if not pins:
            raise NetlistError(f"instance {inst} of {cell} has no named connections")
        instances.append((cell, inst, pins))
    # Every statement in the body must be a declaration or a cell instance.
    rest = re.sub(r"\b(sky130_\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", "", body, flags=re.S)
    rest = re.sub(r"\b(input|output|inout|wire)\b[^;]*;", "", rest)
    if rest.strip():
        raise NetlistError(f"unread text in module: {rest.strip()[:80]!r}")
    if not instances:
        raise NetlistError("the module has no kit cells")
    return name, ports, instances


def to_spice(verilog_text, spice_text, source="mapped netlist"):
    name, ports, instances = parse_module(verilog_text)
    order = kit_ports(spice_text)
    lines = [
        f"* {name}: kit standard cells, written by scripts/netlist_cells.py from the {source}.",
        "* Generated at build time; not committed.",
        f".subckt {name} {' '.join(ports)} vdd vss",
    ]
    for cell, inst, pins in instances:
        if cell not in order:
            raise NetlistError(f"cell {cell} is not in the kit SPICE")
        nodes = []
        for pin in order[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins:
                nodes.append(pins[pin])
            else:
                # An unused output (conb_1's LO) gets a net of its own.
                nodes.append(f"nc_{inst.strip('_')}_{pin}")
        extra = set(pins) - set(order[cell])
        if extra:
            raise NetlistError(f"{inst}: pins {sorted(extra)} are not ports of {cell}")
        lines.append(f"x{inst.strip('_')} {' '.join(nodes)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    with open(argv[1]) as f:
        vtext = f.read()
    with open(argv[2]) as f:
        stext = f.read()
    try:
        out = to_spice(vtext, stext, source=argv[1])
    except NetlistError as e:
        print(f"netlist_cells: {e}", file=sys.stderr)
        return 1
    with open(argv[3], "w") as f:
        f.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
