"""Threshold bench (command): the discriminator's firing charge, raw and after the 4-bit trim.

For one mismatch sample (signoff runs this once per corner and sample, with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST), each probe is a short transient of bias, charge amplifier, shaper, baseline
holder and discriminator with VTH at VBLR + 2 fC x 6 mV/fC: does a fast charge q fire disc?
The firing charge is bisected to 0.03 fC at trim code 8 (thr_raw_fc), the code that brings it
nearest 2 fC is picked from the nominal 0.3 fC step, and the firing charge is bisected again at
that code (thr_fc). The trim's step is printed from the two bisections.
Usage: python3 -m measure.threshold   (environment from signoff)
"""
import os
import re
import subprocess
import sys

from . import MeasureError

TARGET_FC = 2.0
LSB_FC = 0.3
RESOLUTION_FC = 0.03
Q_MAX_FC = 8.0


def bisect(fires, lo, hi, resolution=RESOLUTION_FC):
    """Smallest firing charge in (lo, hi], to `resolution`: fires(lo) is False, fires(hi) True."""
    if fires(lo):
        raise MeasureError(f"disc fires at {lo:.3f} fC, the lower bracket")
    if not fires(hi):
        raise MeasureError(f"disc does not fire at {hi:.3f} fC, the upper bracket")
    while hi - lo > resolution:
        mid = 0.5 * (lo + hi)
        if fires(mid):
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)


def bracket(fires, guess, step=0.5, q_max=Q_MAX_FC):
    """(lo, hi) around the firing charge, walking from `guess` in steps."""
    if fires(guess):
        hi = guess
        lo = guess - step
        while lo > 0 and fires(lo):
            hi, lo = lo, lo - step
        return max(lo, 0.0), hi
    lo = guess
    hi = guess + step
    while hi <= q_max and not fires(hi):
        lo, hi = hi, hi + step
    if hi > q_max:
        raise MeasureError(f"disc does not fire below {q_max} fC")
    return lo, hi


def pick_code(thr_raw_fc, target=TARGET_FC, lsb=LSB_FC):
    """Trim code (0..15, 8 is zero, each step raises the threshold by lsb) nearest the target."""
    code = 8 + round((target - thr_raw_fc) / lsb)
    return int(min(15, max(0, code)))


def firing_charge(fires, guess):
    lo, hi = bracket(fires, guess)
    if lo <= 0.0:
        if fires(0.0):
            raise MeasureError("disc fires with no charge: the threshold is below the baseline")
        lo = 0.0
    return bisect(fires, lo, hi)


DECK = """threshold probe: q = {q:.5f} fC, trim code {code}
.include {header}
.include {netlist}
.options num_threads=1
{fixture}
.param q={q:.6g}f fast=1 ileak=1n tq=0.5u tp=1 tau2=0 tau1=1 tau0=1
vth0 vth0 0 {{0.70 + 2*6m}}
Rvth vth0 vth 10k
Cvth vth 0 10p
{trim_sources}
xdisc vsh vth trim3 trim2 trim1 trim0 disc b_disc vdd 0 disc
.save v(disc)
.control
tran 2n 2.2u 0 2n
let dmax = vecmax(v(disc))
let fired = dmax > {half}
echo "probe_fired = $&fired"
.endc
.end
"""


def fixture_text(root):
    with open(os.path.join(root, "benches", "frontend_fixture.spice")) as f:
        return f.read()


def trim_sources(code):
    lines = []
    for bit in range(4):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"vtr{bit} trim{bit}_s 0 {level}")
        lines.append(f"xbtr{bit} trim{bit}_s 0 0 vddb vddb trim{bit} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


class Prober:
    """Runs one ngspice transient a probe, in the run folder."""

    def __init__(self, folder, header, netlist, root, vdd):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.fixture = fixture_text(root)
        self.vdd = vdd
        self.count = 0

    def fires(self, q_fc, code):
        self.count += 1
        deck = DECK.format(q=q_fc, code=code, header=self.header, netlist=self.netlist,
                           fixture=self.fixture, trim_sources=trim_sources(code),
                           half=0.5 * self.vdd)
        path = os.path.join(self.folder, f"probe_{self.count:03d}.sp")
        with open(path, "w") as f:
            f.write(deck)
        r = subprocess.run(["ngspice", "-b", path], cwd=self.folder, capture_output=True,
                           text=True, timeout=600)
        out = r.stdout + r.stderr
        m = re.search(r"^probe_fired = ([01])", out, re.M)
        if r.returncode != 0 or not m or re.search(r"^\s*Error", out, re.M):
            with open(path + ".log", "w") as f:
                f.write(out)
            raise MeasureError(f"probe {self.count} (q {q_fc:.3f} fC, code {code}) failed; "
                               f"see {path}.log")
        return m.group(1) == "1"


def measure(fires_at):
    """thr_raw, code, thr, lsb from fires_at(q, code)."""
    thr_raw = firing_charge(lambda q: fires_at(q, 8), TARGET_FC)
    code = pick_code(thr_raw)
    if code == 8:
        thr = thr_raw
        lsb = LSB_FC
    else:
        thr = firing_charge(lambda q: fires_at(q, code), thr_raw + (code - 8) * LSB_FC)
        lsb = (thr - thr_raw) / (code - 8)
    return {"thr_raw_fc": thr_raw, "trim_code": code, "thr_fc": thr, "lsb_fc": lsb,
            "residue_fc": thr - TARGET_FC}


def main(argv):
    env = os.environ
    try:
        folder, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    except KeyError as e:
        print(f"threshold: {e} is not set (run through signoff)", file=sys.stderr)
        return 1
    vdd = float(env.get("SIGNOFF_VDD", "1.8"))
    root = os.getcwd()
    try:
        p = Prober(folder, header, netlist, root, vdd)
        out = measure(p.fires)
    except (MeasureError, subprocess.TimeoutExpired) as e:
        print(f"threshold: {e}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    print(f"probes = {p.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
