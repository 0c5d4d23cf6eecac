"""Stability bench (command): one short .ac deck a loop, and the phase margin of each.

Run by signoff once a corner (`python3 -m measure.stab`, with $SIGNOFF_HEADER, $SIGNOFF_NETLIST
and $SIGNOFF_DIR). Decks, each its own ngspice run in $SIGNOFF_DIR, one after another:
- one a line of benches/loop_breaks.txt: the front end (benches/stab_frontend.spice) with the
  loop's block replaced by its copy with that loop broken (measure/loop_break.py, made from the
  netlist that signoff supplies); the loop gain -v(NODE)/v(NODE__amp) at TP = 1 and 0, 1 Hz to
  1 GHz; records stab_<row>_<loop>tp<1|0>.txt;
- the peak-detector loop and the two output buffers (benches/stab_pkd.spice, stab_pkbuf.spice,
  stab_tacbuf.spice), each alone with its bias block and loads.
Each deck disables ngspice's transient operating point (optran 1 1 1 0 0 0): when Newton, gmin
and source stepping all fail, the run stops with an error instead of linearising an unsettled
transient. A deck that exits non-zero, prints an error, falls back to a transient operating
point or writes other than its number of records fails the bench (exit status 1), after the
margins of the decks that did run are printed.

Each record stab_<row>_<case>.txt holds frequency, the loop gain's magnitude in dB (lm) and its
phase in degrees (lp, 0 at low frequency for negative feedback). The phase margin of a record is
180 + phase where the magnitude falls through 0 dB, interpolated in log frequency, with the phase
taken in (-270, 90] degrees; with several such crossings the smallest margin counts. A local loop
inside a slower outer loop (the baseline holder) may start below 0 dB at low frequency, where the
outer loop nulls it; only falling crossings count. A row's figure pm_<row>_deg is the worst of
its cases. Usage: python3 -m measure.stab (command bench) or python3 -m measure.stab DIR (reads
the records in DIR only).
"""
import glob
import math
import os
import re
import subprocess
import sys

import numpy as np

from . import MeasureError
from .loop_break import BreakError, break_copy, model_index, read_breaks, subckts
from .wave import column, figure_line, read_wrdata

ROWS = ("csa", "shaper1", "shaper2", "blh", "pkd", "pkbuf", "tacbuf")
# decks that are not a loop break, with the number of records each writes
FIXED_DECKS = {"pkd": 15, "pkbuf": 3, "tacbuf": 3}
SPEEDS = 2   # records of a front-end deck: TP = 1 and 0


def phase_margin(freq, mag_db, phase_deg):
    f = np.asarray(freq, float)
    m = np.asarray(mag_db, float)
    p = np.asarray(phase_deg, float)
    if len(f) < 3 or np.any(np.diff(f) <= 0):
        raise MeasureError("a loop-gain record needs three or more rising frequencies")
    if np.max(m) <= 0:
        raise MeasureError("the loop gain never exceeds 0 dB: no loop gain to judge")
    margins = []
    for i in range(1, len(f)):
        if m[i - 1] > 0 >= m[i]:
            x = m[i - 1] / (m[i - 1] - m[i])
            lf = math.log10(f[i - 1]) + x * (math.log10(f[i]) - math.log10(f[i - 1]))
            ph = p[i - 1] + x * (p[i] - p[i - 1])
            ph = (ph + 270.0) % 360.0 - 270.0
            margins.append((180.0 + ph, 10 ** lf))
    if not margins:
        raise MeasureError("the loop gain never falls through 0 dB in the swept range")
    return min(margins)


def run(folder, rows=None):
    """Figures from the records in `folder`; every row of `rows` must have a record."""
    loops = {}
    for path in sorted(glob.glob(os.path.join(folder, "stab_*.txt"))):
        name = os.path.splitext(os.path.basename(path))[0]
        m = re.match(r"stab_([a-z0-9]+)_(.+)$", name)
        if not m:
            raise MeasureError(f"unreadable record name {name}")
        w = read_wrdata(path, scale="frequency")
        pm, fc = phase_margin(column(w, "frequency"), column(w, "lm"), column(w, "lp"))
        case = m.group(2).replace(".", "p").replace("-", "m")
        if not re.fullmatch(r"\w+", case):
            raise MeasureError(f"unreadable case name in {name}")
        loops.setdefault(m.group(1), []).append((pm, fc, case))
    if not loops:
        raise MeasureError("no loop-gain records")
    missing = [r for r in (rows or ()) if r not in loops]
    if missing:
        raise MeasureError(f"no loop-gain record for {', '.join(missing)}")
    out = {}
    for loop, cases in sorted(loops.items()):
        for pm, fc, case in cases:
            out[f"pm_{loop}_{case}_deg"] = pm
            out[f"fc_{loop}_{case}_mhz"] = fc / 1e6
        out[f"pm_{loop}_deg"] = min(c[0] for c in cases)
    return out


# ---- decks ----

def point_at_copy(fixture, cell, loop, ports):
    """The fixture with its one instance of `cell` pointed at cell__loop, and the nets of that
    instance: (text, instance name, {port: net})."""
    lines = fixture.splitlines()
    hits = []
    for i, line in enumerate(lines):
        toks = line.split()
        if toks and toks[0].lower().startswith("x") and toks[model_index(toks)] == cell:
            hits.append(i)
    if len(hits) != 1:
        raise MeasureError(f"the front-end fixture has {len(hits)} instances of {cell}, not one")
    toks = lines[hits[0]].split()
    k = model_index(toks)
    if k - 1 != len(ports):
        raise MeasureError(f"{toks[0]} connects {k - 1} nets, {cell} has {len(ports)} ports")
    nets = dict(zip(ports, toks[1:k]))
    toks[k] = f"{cell}__{loop}"
    lines[hits[0]] = " ".join(toks)
    return "\n".join(lines) + "\n", toks[0].lower(), nets


def frontend_control(row, loop, num, den):
    return f""".control
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
foreach tpv 1 0
  let vtpv = $tpv * vdd_c
  alter vtp = $&vtpv
  ac dec 20 1 1g
  let lg = -v({num}) / v({den})
  let lm = db(lg)
  let lp = 180 / pi * cph(lg)
  set fname = stab_{row}_{loop}tp{{$tpv}}.txt
  wrdata $fname lm lp
  destroy all
end
.endc
"""


def deck_head(title, header, netlist):
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            ".options num_threads=1\n")


def frontend_deck(brk, netlist_text, fixture, header, netlist, breaks_file):
    """(deck text, broken copy text) for one line of the break list."""
    try:
        copy = break_copy(netlist_text, brk["cell"], brk["loop"], brk["instance"], brk["node"],
                          brk["acground"])
    except BreakError as e:
        raise MeasureError(f"loop {brk['loop']}: {e}")
    ports = {name: p for name, p, _ in subckts(netlist_text)}[brk["cell"]]
    text, inst, nets = point_at_copy(fixture, brk["cell"], brk["loop"], ports)
    node = brk["node"]
    num = nets[node] if node in nets else f"{inst}.{node}"
    den = f"{inst}.{node}__amp"
    deck = (deck_head(f"Kazan-Anode stability: loop {brk['loop']} (row pm_{brk['row']})",
                      header, netlist)
            + f".include {breaks_file}\n" + text
            + frontend_control(brk["row"], brk["loop"], num, den) + ".end\n")
    return deck, copy


def check_log(text, rc):
    """Raise MeasureError when an ngspice run did not give a valid .ac from a DC solution."""
    for line in text.splitlines():
        s = line.strip()
        if re.match(r"(Error|error:)", s) or "simulation(s) aborted" in s:
            raise MeasureError(f"ngspice: {s}")
        if "Transient op" in s:
            raise MeasureError("the operating point came from ngspice's transient fallback")
    if rc != 0:
        raise MeasureError(f"ngspice exited with status {rc}")


def records(folder):
    return set(glob.glob(os.path.join(folder, "stab_*.txt")))


def run_deck(folder, name, text, expect):
    """Write and run one deck; it must leave exactly `expect` new records."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    before = records(folder)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=f,
                            stderr=subprocess.STDOUT).returncode
    with open(log, errors="replace") as f:
        check_log(f.read(), rc)
    made = len(records(folder) - before)
    if made != expect:
        raise MeasureError(f"{name} wrote {made} records, not {expect}")


def command(root, folder, header, netlist):
    """Run every deck; (figures of the records written, [failures])."""
    with open(netlist) as f:
        netlist_text = f.read()
    with open(os.path.join(root, "benches", "loop_breaks.txt")) as f:
        breaks = read_breaks(f.read(), "benches/loop_breaks.txt")
    with open(os.path.join(root, "benches", "stab_frontend.spice")) as f:
        fixture = f.read()
    failures = []
    for brk in breaks:
        name = f"stab_{brk['loop']}"
        try:
            bfile = os.path.join(folder, f"{name}_break.spice")
            deck, copy = frontend_deck(brk, netlist_text, fixture, header, netlist, bfile)
            with open(bfile, "w") as f:
                f.write(copy)
            run_deck(folder, name, deck, SPEEDS)
        except MeasureError as e:
            failures.append(f"{name}: {e}")
    for name, expect in FIXED_DECKS.items():
        try:
            with open(os.path.join(root, "benches", f"stab_{name}.spice")) as f:
                body = f.read()
            deck = (deck_head(f"Kazan-Anode stability: {name}", header, netlist) + body
                    + ".end\n")
            run_deck(folder, f"stab_{name}", deck, expect)
        except MeasureError as e:
            failures.append(f"stab_{name}: {e}")
    rows = sorted({b["row"] for b in breaks} | set(FIXED_DECKS))
    unknown = [r for r in rows if r not in ROWS]
    if unknown:
        failures.append(f"loops feed no stab row: {', '.join(unknown)}")
    try:
        out = run(folder, ROWS if not failures else None)
    except MeasureError as e:
        failures.append(str(e))
        out = {}
    return out, failures


def main(argv):
    if len(argv) > 1:
        try:
            out, failures = run(argv[1], ROWS), []
        except MeasureError as e:
            out, failures = {}, [str(e)]
    else:
        env = os.environ
        need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        if any(k not in env for k in need):
            print(f"stab: needs {', '.join(need)} (a signoff command bench)", file=sys.stderr)
            return 2
        out, failures = command(os.getcwd(), env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"],
                                env["SIGNOFF_NETLIST"])
    if out:
        print("\n".join(figure_line(k, float(v)) for k, v in out.items()))
    for msg in failures:
        print(f"stab: {msg}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
