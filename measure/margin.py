"""Saturation-margin bench (command): each listed device's Vds - Vdsat, at rest and at full scale.

Run by signoff once a corner (`python3 -m measure.margin`, with $SIGNOFF_HEADER, $SIGNOFF_NETLIST,
$SIGNOFF_DIR and $SIGNOFF_VDD). The devices are those of benches/margin_devices.txt, a group a
line (`INSTANCE STATES DEVICE ... : reason`), each read in the states its group names:
- R, at rest: RST high until 0.1 us, then low (tracking), 1 nA leakage, read at 1.0 us; TP = 0
  (record margin_rest0_*) and TP = 1 (the first microsecond of record margin_fs_*);
- P, at full scale: a 100 fC fast charge at 1.1 us, TP = 1, 1 nA, read at vsh's maximum;
- H, the held state: the same record, read 1 us after hld rises (no STOP: the TAC ramps).
The TAU code is calibrated first (benches/tau_calibration.spice), as in the channel benches.
The runs integrate at steps of at most 2 ns, as the channel benches do; their records are
interpolated onto a 10 ns grid (ngspice's interp option), and each reading is interpolated there.

A block simulated from its schematic is read by its own device names. A drawn block (the peak
detector) is simulated from its extracted netlist, where Magic numbers the devices (X0, X1, ...)
and splits them into fingers: each listed device is found there by its model, gate, drain and
source nets and bulk (the layout labels every net of the cell), the fingers' widths must add up
to the schematic's and their length match it, and the device's margin is its least finger's.

Margin of one device in one state: Vds - Vdsat in mV, with Vds taken in the schematic's sense
(drain to source for NMOS, source to drain for PMOS: BSIM4 gives both in that sense for a device
that conducts forwards; a finger drawn with drain and source swapped reads -Vds and is turned
back). Figures: margin_rest_mv, the least over R devices at rest at both speeds;
margin_fs_mv, the least over P devices at the peak and H devices in the held state;
margin_rest_schematic_mv and margin_fs_schematic_mv, the same over the blocks simulated from
their schematics (every block but the drawn ones); and margin_rest_tp0_mv, margin_rest_tp1_mv,
margin_peak_mv, margin_held_mv, fs_peak_mv (vsh's rise at the peak), tau_code. The run log names
the device of each least figure and lists the ten least devices (each at its worst state).

A record that is missing or garbled, a listed device that is not found, a state in which the
sequencer is not where the reading needs it (tracking at rest, armed and not holding at the
peak, holding in the held state), or an ngspice error fails the bench (exit status 1).
Usage: python3 -m measure.margin (command bench) or python3 -m measure.margin DIR VDD (reads the
records and margin_map.txt in DIR only).
"""
import glob
import os
import re
import subprocess
import sys

import numpy as np

from . import MeasureError
from .loop_break import BreakError, model_index, subckts
from .wave import column, crossings, figure_line, peak, read_wrdata, value_at

LIST = os.path.join("benches", "margin_devices.txt")
STATES = "RPH"
TOP_CELL = "kazan_anode"
TOP_INSTANCE = "xdut"
REST_AT = 1.0e-6          # rest reading: 0.9 us after RST falls
Q_AT = 1.1e-6             # the 100 fC charge
Q_FC = 100.0
HELD_AFTER = 1.0e-6       # held reading after hld rises
T_END_FS = 3.6e-6
MIN_FS_RISE = 0.3         # V of vsh's rise that a 100 fC pulse must reach (6 mV/fC nominal)
CHUNK = 40                # vectors a record file
STEP = 10e-9              # records interpolated onto this step (the runs' largest step: 2 ns)
STATE_NAMES = {"rest0": "rest TP0", "rest1": "rest TP1", "peak": "peak", "held": "held"}
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


# ---- the list ----

def read_list(text, where=LIST):
    """[{instance, states, devices, reason}] of a margin list; every line must parse."""
    groups, seen = [], set()
    for n, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        if ":" not in line:
            raise MeasureError(f"{where}:{n}: no ': reason' in {line[:60]!r}")
        head, reason = line.split(":", 1)
        toks = head.split()
        if len(toks) < 3 or not reason.strip():
            raise MeasureError(f"{where}:{n}: needs INSTANCE STATES DEVICE ... : reason")
        inst, states, devs = toks[0].lower(), toks[1].upper(), toks[2:]
        if not re.fullmatch(r"x\w+", inst):
            raise MeasureError(f"{where}:{n}: {toks[0]!r} is not an instance name")
        if not states or any(s not in STATES for s in states) or len(set(states)) != len(states):
            raise MeasureError(f"{where}:{n}: states {toks[1]!r} are not a set of {STATES}")
        for d in devs:
            if not re.fullmatch(r"(x\w+\.)*x\w+", d, re.I):
                raise MeasureError(f"{where}:{n}: {d!r} is not a device name")
            key = (inst, d.lower())
            if key in seen:
                raise MeasureError(f"{where}:{n}: {inst}.{d} is listed twice")
            seen.add(key)
        groups.append({"instance": inst, "states": states, "devices": devs,
                       "reason": reason.strip()})
    if not groups:
        raise MeasureError(f"{where}: no devices listed")
    return groups


# ---- netlists ----

def cells_of(text):
    """{cell: {"ports": [...], "inst": {name: (model, [nets], {param: value})}}} of a SPICE text;
    names in lower case, comments dropped."""
    clean = []
    for raw in text.splitlines():
        s = raw.split("$", 1)[0].rstrip()
        if s.lstrip().startswith("*"):
            continue
        clean.append(s)
    try:
        subs = subckts("\n".join(clean))
    except BreakError as e:
        raise MeasureError(str(e))
    out = {}
    for name, ports, body in subs:
        inst = {}
        for line in body:
            toks = line.split()
            if not toks or not toks[0].lower().startswith("x"):
                continue
            k = model_index(toks)
            params = {}
            for t in toks[k + 1:]:
                if "=" in t:
                    a, b = t.split("=", 1)
                    params[a.lower()] = b
            inst[toks[0].lower()] = (toks[k].lower(), [t.lower() for t in toks[1:k]], params)
        out[name.lower()] = {"ports": [p.lower() for p in ports if "=" not in p], "inst": inst}
    return out


def number(s):
    try:
        return float(s)
    except (TypeError, ValueError):
        raise MeasureError(f"unreadable device size {s!r}")


def width(params):
    """Total width of one instance line: w x m (x mult when m is absent)."""
    m = params.get("m", params.get("mult", "1"))
    return number(params.get("w")) * number(m)


def find(cells, cell, path):
    """(model, nets, params) of device `path` (a.b.c) inside `cell`, or None."""
    parts = path.lower().split(".")
    cur = cell
    for p in parts[:-1]:
        c = cells.get(cur)
        if c is None or p not in c["inst"]:
            return None
        cur = c["inst"][p][0]
    c = cells.get(cur)
    if c is None or parts[-1] not in c["inst"]:
        return None
    dev = c["inst"][parts[-1]]
    return dev if MOS.match(dev[0]) else None


def signature(model, nets):
    d, g, s, b = nets[:4]
    return (model, g, frozenset((d, s)), b)


def fingers_by_nets(sch, drawn, name):
    """[(instance, orientation)] of the drawn cell's fingers of schematic device `name`: same
    model, gate, drain and source nets and bulk; orientation -1 where drain and source swap."""
    model, nets, params = sch["inst"][name]
    if len(nets) != 4:
        raise MeasureError(f"{name}: {len(nets)} terminals, not 4")
    sig = signature(model, nets)
    twins = [o for o, (m2, n2, _) in sch["inst"].items()
             if o != name and MOS.match(m2) and len(n2) == 4 and signature(m2, n2) == sig]
    if twins:
        raise MeasureError(f"{name} shares its nets with {', '.join(twins)}: not found by nets")
    if nets[0] == nets[2]:
        raise MeasureError(f"{name}: drain and source on one net")
    out, w_sum = [], 0.0
    for inst, (m2, n2, p2) in sorted(drawn["inst"].items()):
        if not MOS.match(m2) or len(n2) != 4 or signature(m2, n2) != sig:
            continue
        if abs(number(p2.get("l")) - number(params.get("l"))) > 0.01 * number(params.get("l")):
            raise MeasureError(f"{name}: finger {inst} has L {p2.get('l')}, not {params.get('l')}")
        out.append((inst, 1 if n2[0] == nets[0] else -1))
        w_sum += width(p2)
    if not out:
        raise MeasureError(f"{name}: no device of the drawn cell has its nets")
    if abs(w_sum - width(params)) > 0.01 * width(params):
        raise MeasureError(f"{name}: fingers {', '.join(i for i, _ in out)} add up to W {w_sum:g}, "
                           f"not {width(params):g}")
    return out


def resolve(groups, top_text, netlist_text, schematic):
    """[(label, states, [(spice path, model, orientation)], kind)] of every listed device, kind
    "sch" (read by name) or "ext" (a drawn cell's fingers, found by nets). `schematic(cell)`
    gives the text of a cell's own schematic (for drawn cells)."""
    top = cells_of(top_text).get(TOP_CELL)
    if top is None:
        raise MeasureError(f"no subcircuit {TOP_CELL} in the channel top")
    cells = cells_of(netlist_text)
    out = []
    for g in groups:
        if g["instance"] not in top["inst"]:
            raise MeasureError(f"no instance {g['instance']} in {TOP_CELL}")
        cell = top["inst"][g["instance"]][0]
        if cell not in cells:
            raise MeasureError(f"cell {cell} ({g['instance']}) is not in the netlist")
        for d in g["devices"]:
            label = f"{g['instance']}.{d}"
            base = f"{TOP_INSTANCE}.{g['instance']}"
            dev = find(cells, cell, d)
            if dev is not None:
                out.append((label, g["states"], [(f"{base}.{d.lower()}", dev[0], 1)], "sch"))
                continue
            if "." in d:
                raise MeasureError(f"{label}: no such device in the netlist")
            sch = cells_of(schematic(cell)).get(cell)
            if sch is None or find({cell: sch}, cell, d) is None:
                raise MeasureError(f"{label}: no such device in the netlist or in {cell}'s "
                                   "schematic")
            model = sch["inst"][d.lower()][0]
            fingers = fingers_by_nets(sch, cells[cell], d.lower())
            out.append((label, g["states"], [(f"{base}.{i}", model, o) for i, o in fingers],
                        "ext"))
    return out


def vectors(path, model):
    dev = f"@m.{path}.m{model}"
    return f"{dev}[vds]", f"{dev}[vdsat]"


# ---- the deck ----

NODES = ("vsh", "trk", "hld", "pf", "disc")


def deck(root, header, netlist, devices):
    """The ngspice deck of the bench, and the number of record files each run writes."""
    vecs = []
    for _, _, fingers, _ in devices:
        for path, model, _ in fingers:
            vecs.extend(vectors(path, model))
    chunks = [vecs[i:i + CHUNK] for i in range(0, len(vecs), CHUNK)]
    nodes = " ".join(f"v(xdut.{n})" for n in NODES)
    saves = [f".save {nodes}"] + [f".save {a} {b}" for a, b in zip(vecs[::2], vecs[1::2])]

    def writes(run):
        lines = [f"  let {n} = v(xdut.{n})" for n in NODES]
        lines.append(f"  wrdata margin_{run}_nodes.txt {' '.join(NODES)}")
        for k, c in enumerate(chunks):
            lines.append(f"  wrdata margin_{run}_{k:02d}.txt {' '.join(c)}")
        return "\n".join(lines)

    q_amp = Q_FC * 1e-15 / 1e-9
    text = f"""Kazan-Anode saturation margin: listed devices' Vds - Vdsat, at rest and at full scale
.include {header}
.include {netlist}
.options num_threads=1 method=gear reltol=1e-4 klu
.include {root}/cells/kazan_anode.spice
.include {root}/build/rtl/sequencer.spice
.include {root}/benches/channel_fixture.spice
.control
set vsh_node = xdut.vsh
.endc
.include {root}/benches/tau_calibration.spice
{chr(10).join(saves)}
.control
set wr_singlescale
set wr_vecnames
option interp
let vd = vdd_c
alter ileak = 1e-9
alter @vrst[pwl] = [ 0 $&vd 0.1e-6 $&vd 0.101e-6 0 ]
alter @vstop[pwl] = [ 0 0 1 0 ]
alter @ifast[pulse] = [ 0 0 {Q_AT:g} 0.1e-9 0.1e-9 0.9e-9 1 ]
alter @iramp[pulse] = [ 0 0 {Q_AT:g} 1e-9 1e-9 499e-9 1 ]
alter vtp = 0
tran {STEP:g} {REST_AT + 20e-9:g} 0 2n
{writes("rest0")}
destroy all
alter vtp = $&vd
alter @ifast[pulse] = [ 0 {q_amp:g} {Q_AT:g} 0.1e-9 0.1e-9 0.9e-9 1 ]
tran {STEP:g} {T_END_FS:g} 0 2n
{writes("fs")}
destroy all
.endc
.end
"""
    return text, len(chunks)


# ---- the measurement ----

def read_run(folder, run):
    """(time, {node: array}, {vector: array}) of one run's record files."""
    nodes = read_wrdata(os.path.join(folder, f"margin_{run}_nodes.txt"))
    t = column(nodes, "time")
    vecs = {}
    paths = sorted(glob.glob(os.path.join(folder, f"margin_{run}_[0-9][0-9].txt")))
    if not paths:
        raise MeasureError(f"no device records of run {run}")
    for p in paths:
        w = read_wrdata(p)
        if len(w["time"]) != len(t) or np.max(np.abs(w["time"] - t)) > 1e-15:
            raise MeasureError(f"{os.path.basename(p)}: its time scale is not the nodes' one")
        for k, v in w.items():
            if k != "time":
                vecs[k] = v
    return t, {n: column(nodes, n) for n in NODES}, vecs


def read_map(folder):
    """[(label, states, [(vds vector, vdsat vector, orientation)], kind)] from margin_map.txt."""
    path = os.path.join(folder, "margin_map.txt")
    if not os.path.exists(path):
        raise MeasureError(f"no device map {path}")
    devs = {}
    order = []
    with open(path) as f:
        for n, line in enumerate(f, start=1):
            toks = line.split()
            if not toks:
                continue
            if len(toks) != 6 or toks[2] not in ("1", "-1") or toks[5] not in ("sch", "ext") \
                    or not toks[1] or any(s not in STATES for s in toks[1]):
                raise MeasureError(f"margin_map.txt:{n}: unreadable line {line.strip()[:60]!r}")
            label, states, orient, vds, vdsat, kind = toks
            if label not in devs:
                devs[label] = (states, [], kind)
                order.append(label)
            elif devs[label][0] != states or devs[label][2] != kind:
                raise MeasureError(f"margin_map.txt:{n}: {label} with two sets of states")
            devs[label][1].append((vds.lower(), vdsat.lower(), int(orient)))
    if not devs:
        raise MeasureError("margin_map.txt lists no device")
    return [(k, devs[k][0], devs[k][1], devs[k][2]) for k in order]


def write_map(folder, devices):
    with open(os.path.join(folder, "margin_map.txt"), "w") as f:
        for label, states, fingers, kind in devices:
            for path, model, orient in fingers:
                a, b = vectors(path, model)
                f.write(f"{label} {states} {orient} {a} {b} {kind}\n")


def reading(vecs, fingers, t, at):
    """(margin V, vds V, vdsat V) of a device at time `at`: its least finger."""
    best = None
    for vds_name, vdsat_name, orient in fingers:
        if vds_name not in vecs or vdsat_name not in vecs:
            raise MeasureError(f"no record of {vds_name} or {vdsat_name}")
        vds = orient * value_at(t, vecs[vds_name], at)
        vdsat = value_at(t, vecs[vdsat_name], at)
        if vdsat < 0:
            raise MeasureError(f"{vdsat_name} reads {vdsat:.4g} V, below zero")
        r = (vds - vdsat, vds, vdsat)
        if best is None or r[0] < best[0]:
            best = r
    return best


def check_level(t, v, at, high, vdd, what):
    x = value_at(t, v, at)
    if (x > 0.5 * vdd) != high:
        raise MeasureError(f"{what} is {'low' if high else 'high'} ({x:.3f} V) at "
                           f"{at * 1e6:.3f} us")


def moments(runs, vdd):
    """{state: (run, time)} of the readings, each checked against the sequencer's state, and
    vsh's rise at the peak in V; `runs` is {run: read_run(...)}."""
    out = {}
    for run, state in (("rest0", "rest0"), ("fs", "rest1")):
        t, nodes, _ = runs[run]
        check_level(t, nodes["trk"], REST_AT, True, vdd, f"trk ({STATE_NAMES[state]})")
        check_level(t, nodes["hld"], REST_AT, False, vdd, f"hld ({STATE_NAMES[state]})")
        check_level(t, nodes["disc"], REST_AT, False, vdd, f"disc ({STATE_NAMES[state]})")
        out[state] = (run, REST_AT)
    t, nodes, _ = runs["fs"]
    vsh = nodes["vsh"]
    base = value_at(t, vsh, Q_AT)
    t_pk, v_pk = peak(t, vsh, Q_AT, t[-1])
    if t_pk >= t[-1] - 10e-9:
        raise MeasureError("vsh still rising at the end of the record")
    if v_pk - base < MIN_FS_RISE:
        raise MeasureError(f"vsh rises {1e3 * (v_pk - base):.1f} mV after {Q_FC:g} fC, "
                           f"under {1e3 * MIN_FS_RISE:.0f}")
    check_level(t, nodes["trk"], t_pk, False, vdd, "trk at the peak (armed)")
    check_level(t, nodes["hld"], t_pk, False, vdd, "hld at the peak")
    rises = crossings(t, nodes["hld"], 0.5 * vdd, "rise", start=Q_AT)
    if not rises:
        raise MeasureError("hld never rises after the charge")
    t_held = rises[0] + HELD_AFTER
    if t_held > t[-1]:
        raise MeasureError(f"the held reading at {t_held * 1e6:.3f} us is past the record")
    check_level(t, nodes["hld"], t_held, True, vdd, "hld in the held state")
    out["peak"] = ("fs", t_pk)
    out["held"] = ("fs", t_held)
    return out, v_pk - base


def least(readings):
    """(label, state, margin, vds, vdsat) of the least of [(label, state, (m, vds, vdsat))];
    ties go to the first."""
    if not readings:
        raise MeasureError("no device read in these states")
    label, state, r = min(readings, key=lambda x: x[2][0])
    return label, state, r[0], r[1], r[2]


def run(folder, vdd):
    """(figures, lines for the run log) from the records and the map in `folder`."""
    devices = read_map(folder)
    runs = {r: read_run(folder, r) for r in ("rest0", "fs")}
    at, rise = moments(runs, vdd)
    want = {"rest0": "R", "rest1": "R", "peak": "P", "held": "H"}
    readings = {s: [] for s in want}
    schematic = set()
    for label, states, fingers, kind in devices:
        if kind == "sch":
            schematic.add(label)
        for s, letter in want.items():
            if letter in states:
                run_name, when = at[s]
                t, _, vecs = runs[run_name]
                readings[s].append((label, s, reading(vecs, fingers, t, when)))
    rest = readings["rest0"] + readings["rest1"]
    fs = readings["peak"] + readings["held"]
    figures = {}
    lines = []
    for name, rs in (("margin_rest_mv", rest), ("margin_fs_mv", fs),
                     ("margin_rest_tp0_mv", readings["rest0"]),
                     ("margin_rest_tp1_mv", readings["rest1"]),
                     ("margin_peak_mv", readings["peak"]), ("margin_held_mv", readings["held"]),
                     ("margin_rest_schematic_mv", [r for r in rest if r[0] in schematic]),
                     ("margin_fs_schematic_mv", [r for r in fs if r[0] in schematic])):
        label, state, m, _, _ = least(rs)
        figures[name] = 1e3 * m
        if name in ("margin_rest_mv", "margin_fs_mv", "margin_rest_schematic_mv",
                    "margin_fs_schematic_mv"):
            where = "at rest" if "rest" in name else "at full scale"
            if "schematic" in name:
                where += " of the blocks read by name"
            lines.append(f"margin: least {where} {1e3 * m:.1f} mV, {label} ({STATE_NAMES[state]})")
    figures["fs_peak_mv"] = 1e3 * rise
    worst = {}
    for label, s, r in rest + fs:
        if label not in worst or r[0] < worst[label][1][0]:
            worst[label] = (s, r)
    ten = sorted(worst.items(), key=lambda kv: kv[1][1][0])[:10]
    lines.append(f"margin: the ten least of {len(worst)} devices (each at its worst state; "
                 "Vds, Vdsat and margin in mV)")
    for label, (s, r) in ten:
        lines.append(f"margin:   {label:<18} {STATE_NAMES[s]:<10} Vds {1e3 * r[1]:7.1f}  "
                     f"Vdsat {1e3 * r[2]:6.1f}  margin {1e3 * r[0]:7.1f}")
    pk_run, pk_t = at["peak"]
    lines.append(f"margin: peak read at {pk_t * 1e6:.4f} us, held state at "
                 f"{at['held'][1] * 1e6:.4f} us")
    return figures, lines


# ---- the command ----

def check_log(text, rc):
    for line in text.splitlines():
        s = line.strip()
        if re.match(r"(Error|error)\b", s) or "simulation(s) aborted" in s or \
                "Transient op" in s or re.search(r"\bno such vector\b", s, re.I):
            raise MeasureError(f"ngspice: {s}")
    if rc != 0:
        raise MeasureError(f"ngspice exited with status {rc}")


def tau_code(text):
    codes = re.findall(r"^\s*tau_code = (\d+)\s*$", text, re.M)
    if len(codes) != 1:
        raise MeasureError(f"the TAU calibration printed {len(codes)} codes, not one")
    return int(codes[0])


def command(root, folder, header, netlist, vdd):
    with open(os.path.join(root, LIST)) as f:
        groups = read_list(f.read())
    with open(os.path.join(root, "cells", f"{TOP_CELL}.spice")) as f:
        top_text = f.read()
    with open(netlist) as f:
        netlist_text = f.read()

    def schematic(cell):
        path = os.path.join(root, "cells", f"{cell}.spice")
        if not os.path.exists(path):
            raise MeasureError(f"no schematic {path}")
        with open(path) as f:
            return f.read()

    devices = resolve(groups, top_text, netlist_text, schematic)
    write_map(folder, devices)
    text, n_chunks = deck(root, header, netlist, devices)
    for old in glob.glob(os.path.join(folder, "margin_*_*.txt")):
        os.remove(old)
    path = os.path.join(folder, "margin.sp")
    with open(path, "w") as f:
        f.write(text)
    log = os.path.join(folder, "margin.log")
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=f,
                            stderr=subprocess.STDOUT).returncode
    with open(log, errors="replace") as f:
        log_text = f.read()
    check_log(log_text, rc)
    for r in ("rest0", "fs"):
        made = len(glob.glob(os.path.join(folder, f"margin_{r}_[0-9][0-9].txt")))
        if made != n_chunks:
            raise MeasureError(f"run {r} wrote {made} device records, not {n_chunks}")
    figures, lines = run(folder, vdd)
    figures["tau_code"] = tau_code(log_text)
    return figures, lines


def main(argv):
    try:
        if len(argv) > 1:
            if len(argv) != 3:
                print("usage: python3 -m measure.margin [DIR VDD]", file=sys.stderr)
                return 2
            figures, lines = run(argv[1], float(argv[2]))
        else:
            env = os.environ
            need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
            if any(k not in env for k in need):
                print(f"margin: needs {', '.join(need)} (a signoff command bench)",
                      file=sys.stderr)
                return 2
            figures, lines = command(os.getcwd(), env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"],
                                     env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"]))
        out = [figure_line(k, float(v)) for k, v in figures.items()]
    except (MeasureError, OSError, ValueError) as e:
        print(f"margin: {e}", file=sys.stderr)
        return 1
    print("\n".join(out + lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
