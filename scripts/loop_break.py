#!/usr/bin/env python3
"""Write loop-break copies of blocks for the stability bench.

For each line `LOOP CELL INSTANCE NODE [acground=NET]` of the break list, the cell's file (cells/CELL.spice)
is copied with every subcircuit renamed NAME__LOOP, and in the top subcircuit the instance
INSTANCE's connection to NODE is moved to a new node NODE__amp, joined to NODE by a 1 GH
inductor (closes the loop at DC) and fed from an AC source through 1 kF (opens it in .ac):
the loop gain is -v(NODE)/v(NODE__amp) of that copy. acground=NET holds a net that drives the
loop from outside (a high-impedance output feeding a follower's input) at AC ground through 1 F,
so the open loop's swing cannot couple back through it. The copies are build output, written to
OUT; the cells themselves are not touched.

Usage: loop_break.py BREAK_LIST CELL_DIR OUT
"""
import re
import sys


class BreakError(Exception):
    pass


def subckts(text):
    """[(name, ports, body_lines)] of every .subckt in a SPICE text (continuations joined)."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    out, cur = [], None
    for line in lines:
        m = re.match(r"\s*\.subckt\s+(\S+)\s+(.*)$", line, re.I)
        if m:
            cur = (m.group(1), m.group(2).split(), [])
            continue
        if re.match(r"\s*\.ends\b", line, re.I):
            if cur is None:
                raise BreakError(".ends without .subckt")
            out.append(cur)
            cur = None
            continue
        if cur is not None:
            cur[2].append(line)
    if cur is not None:
        raise BreakError(f"subcircuit {cur[0]} has no .ends")
    return out


def break_copy(text, cell, loop, instance, node, acground=None):
    subs = subckts(text)
    names = {s[0] for s in subs}
    if cell not in names:
        raise BreakError(f"no subcircuit {cell}")
    suffix = f"__{loop}"
    out = [f"* {cell} with its loop {loop} broken at {instance}'s {node}: written by "
           f"scripts/loop_break.py (build output)"]
    found = False
    for name, ports, body in subs:
        out.append(f".subckt {name}{suffix} {' '.join(ports)}")
        for line in body:
            toks = line.split()
            if not toks or toks[0].startswith("*"):
                continue
            line = re.sub(r"\$.*$", "", line).rstrip()
            toks = line.split()
            if toks[0].lower().startswith("x"):
                # the model or subcircuit name is the last token before the first name=value
                k = next((i for i, t in enumerate(toks) if "=" in t), len(toks)) - 1
                if toks[k] in names:
                    toks[k] = toks[k] + suffix
                if name == cell and toks[0] == instance:
                    if node not in toks[1:k]:
                        raise BreakError(f"{instance} has no connection to {node}")
                    toks[1:k] = [f"{node}__amp" if t == node else t for t in toks[1:k]]
                    found = True
            out.append(" ".join(toks))
        if name == cell:
            out += [f"Lbrk_{loop} {node} {node}__amp 1e9",
                    f"Cbrk_{loop} {node}__amp inj_{loop} 1e3",
                    f"Vinj_{loop} inj_{loop} 0 dc 0 ac 1"]
            if acground:
                out.append(f"Cacg_{loop} {acground} 0 1")
        out.append(f".ends {name}{suffix}")
    if not found:
        raise BreakError(f"no instance {instance} in {cell}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    parts = []
    with open(argv[1]) as f:
        for n, line in enumerate(f, 1):
            line = line.split("#")[0].strip()
            if not line:
                continue
            toks = line.split()
            extra = [t for t in toks[4:] if t.startswith("acground=")]
            if len(toks) < 4 or len(extra) != len(toks) - 4:
                print(f"{argv[1]}:{n}: expected LOOP CELL INSTANCE NODE [acground=NET]",
                      file=sys.stderr)
                return 1
            loop, cell, inst, node = toks[:4]
            acg = extra[0].split("=", 1)[1] if extra else None
            with open(f"{argv[2]}/{cell}.spice") as g:
                try:
                    parts.append(break_copy(g.read(), cell, loop, inst, node, acg))
                except BreakError as e:
                    print(f"{argv[1]}:{n}: {e}", file=sys.stderr)
                    return 1
    with open(argv[3], "w") as f:
        f.write("\n".join(parts))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
