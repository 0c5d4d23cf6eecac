"""Loop-break copies of blocks for the stability bench.

A break list (benches/loop_breaks.txt) names, a line each, `ROW LOOP CELL INSTANCE NODE
[acground=NET]`: the row whose figure the loop feeds, the loop's name, the block, the instance
inside the block's top subcircuit and the net of that instance where the loop is broken.
break_copy() takes a netlist (the one signoff supplies to the bench) and writes the block and
every subcircuit it uses, renamed NAME__LOOP, with INSTANCE's connection to NODE moved to a new
net NODE__amp, joined to NODE by a 1 GH inductor (closes the loop at DC, so the operating point
is the block's own) and fed from an AC source through 1 kF (opens the loop in .ac): the loop
gain is -v(NODE)/v(NODE__amp) of that copy. acground=NET holds a net that drives the loop from
outside (a high-impedance output feeding a follower's input) at AC ground through 1 F, so the
open loop's swing cannot couple back through it. The netlist itself is not touched.
"""
import re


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
            if cur is not None:
                raise BreakError(f"subcircuit {m.group(1)} starts inside {cur[0]}")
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


def model_index(toks):
    """Index of an X line's subcircuit name: the last token before the first name=value."""
    return next((i for i, t in enumerate(toks) if "=" in t), len(toks)) - 1


def used_by(subs, cell):
    """Names of the subcircuits that `cell` instantiates, itself included, in netlist order."""
    bodies = {name: body for name, _, body in subs}
    seen, todo = {cell}, [cell]
    while todo:
        for line in bodies[todo.pop()]:
            toks = re.sub(r"\$.*$", "", line).split()
            if toks and toks[0].lower().startswith("x"):
                m = toks[model_index(toks)]
                if m in bodies and m not in seen:
                    seen.add(m)
                    todo.append(m)
    return [name for name, _, _ in subs if name in seen]


def break_copy(text, cell, loop, instance, node, acground=None):
    subs = subckts(text)
    names = {s[0] for s in subs}
    if cell not in names:
        raise BreakError(f"no subcircuit {cell}")
    keep = set(used_by(subs, cell))
    suffix = f"__{loop}"
    out = [f"* {cell} with its loop {loop} broken at {instance}'s {node}: written by "
           f"measure/loop_break.py from the bench's netlist"]
    found = False
    for name, ports, body in subs:
        if name not in keep:
            continue
        out.append(f".subckt {name}{suffix} {' '.join(ports)}")
        for line in body:
            line = re.sub(r"\$.*$", "", line).rstrip()
            toks = line.split()
            if not toks or toks[0].startswith("*"):
                continue
            if toks[0].lower().startswith("x"):
                k = model_index(toks)
                if toks[k] in keep:
                    toks[k] = toks[k] + suffix
                if name == cell and toks[0] == instance:
                    if node not in toks[1:k]:
                        raise BreakError(f"{instance} has no connection to {node}")
                    toks[1:k] = [f"{node}__amp" if t == node else t for t in toks[1:k]]
                    found = True
            out.append(" ".join(toks))
        if name == cell:
            out += [f"Lbrk_{loop} {node} {node}__amp 1e9",
                    f"Cbrk_{loop} {node}__amp inj_{loop} 1e-6",
                    f"Vinj_{loop} inj_{loop} 0 dc 0 ac 1"]
            if acground:
                out.append(f"Cacg_{loop} {acground} 0 1e-3")
        out.append(f".ends {name}{suffix}")
    if not found:
        raise BreakError(f"no instance {instance} in {cell}")
    return "\n".join(out) + "\n"


def read_breaks(text, where="break list"):
    """[{row, loop, cell, instance, node, acground}] from a break list's text."""
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        toks = line.split()
        extra = [t for t in toks[5:] if t.startswith("acground=")]
        if len(toks) < 5 or len(extra) != len(toks) - 5 or len(extra) > 1:
            raise BreakError(f"{where}:{n}: expected ROW LOOP CELL INSTANCE NODE [acground=NET]")
        row, loop, cell, inst, node = toks[:5]
        if not all(re.fullmatch(r"[a-z][a-z0-9]*", s) for s in (row, loop)):
            raise BreakError(f"{where}:{n}: ROW and LOOP are lower-case letters and digits")
        if any(b["loop"] == loop for b in out):
            raise BreakError(f"{where}:{n}: loop {loop} named twice")
        out.append({"row": row, "loop": loop, "cell": cell, "instance": inst, "node": node,
                    "acground": extra[0].split("=", 1)[1] if extra else None})
    if not out:
        raise BreakError(f"{where}: no loops")
    return out
