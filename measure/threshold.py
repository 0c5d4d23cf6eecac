"""Threshold bench (command): the discriminator's firing charge, raw and after the 4-bit trim.

For one mismatch sample (signoff runs this once per corner and sample, with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST), each probe is a short transient (one ngspice process, alter between probes) of bias, charge amplifier, shaper, baseline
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
import time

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


def firing_charge(fires, guess, step):
    lo, hi = bracket(fires, guess, step)
    if lo <= 0.0:
        if fires(0.0):
            raise MeasureError("disc fires with no charge: the threshold is below the baseline")
        lo = 0.0
    return bisect(fires, lo, hi)


DECK = """threshold probes: front end and discriminator, VTH at VBLR + 2 fC x 6 mV/fC
.include {header}
.include {netlist}
.options num_threads=1 method=gear klu
{fixture}
vth0 vth0 0 0.712
Rvth vth0 vth 10k
Cvth vth 0 10p
vtr3 trim3_s 0 {{vdd}}
vtr2 trim2_s 0 0
vtr1 trim1_s 0 0
vtr0 trim0_s 0 0
Rtr3 trim3_s trim3 1k
Rtr2 trim2_s trim2 1k
Rtr1 trim1_s trim1 1k
Rtr0 trim0_s trim0 1k
xdisc vsh vth trim3 trim2 trim1 trim0 disc b_disc vdd 0 disc
.save v(disc)
.end
"""

PROBE = """alter vtau2 = 0
alter vtau1 = {vdd}
alter vtau0 = {vdd}
alter vtr3 = {t3}
alter vtr2 = {t2}
alter vtr1 = {t1}
alter vtr0 = {t0}
alter @ifast[pulse] = [ 0 {amp:.6e} 0.3e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
tran 2n 1.7u 0 2n
let dmax = vecmax(v(disc))
let dpre = v(disc)[10]
echo probe_result = $&dmax $&dpre > {name}.tmp
destroy all
shell mv {name}.tmp {name}.txt
"""


def fixture_text(root):
    with open(os.path.join(root, "benches", "frontend_fixture.spice")) as f:
        return f.read()


def parse_probe(lines, vdd):
    """fired (bool) from one probe's output lines; an error or a missing result fails."""
    result = None
    for line in lines:
        if re.match(r"\s*(Error|error:)", line):
            raise MeasureError(f"ngspice: {line.strip()}")
        m = re.match(r"probe_result = (\S+) (\S+)\s*$", line)
        if m:
            try:
                result = (float(m.group(1)), float(m.group(2)))
            except ValueError:
                raise MeasureError(f"unreadable probe result {line.strip()!r}")
    if result is None:
        raise MeasureError("the probe printed no result")
    dmax, dpre = result
    if dpre > 0.5 * vdd:
        raise MeasureError("disc is high before the charge arrives")
    return dmax > 0.5 * vdd


class Prober:
    """One ngspice process in pipe mode for all probes of a sample: one parse, one mismatch
    draw; each probe sets the charge and the trim code by alter, runs one transient and writes
    its answer to a file of its own (renamed when complete), which is read back here."""

    TIMEOUT_S = 900

    def __init__(self, folder, header, netlist, root, vdd):
        self.folder, self.vdd = folder, vdd
        self.count = 0
        path = os.path.join(folder, "probes.sp")
        with open(path, "w") as f:
            f.write(DECK.format(header=header, netlist=netlist, fixture=fixture_text(root)))
        self.log_path = os.path.join(folder, "probes.log")
        self.log = open(self.log_path, "w")
        self.proc = subprocess.Popen(["ngspice", "-p", path], cwd=folder, text=True,
                                     stdin=subprocess.PIPE, stdout=self.log,
                                     stderr=subprocess.STDOUT)

    def _errors(self):
        with open(self.log_path, errors="replace") as f:
            return [ln.strip() for ln in f if re.match(r"\s*(Error|error:)", ln)]

    def fires(self, q_fc, code):
        self.count += 1
        name = f"probe_{self.count:03d}"
        bits = [self.vdd if (code >> b) & 1 else 0.0 for b in range(4)]
        with open(os.path.join(self.folder, "probes_asked.txt"), "a") as f:
            f.write(f"{name}: q {q_fc:.4f} fC, code {code}\n")
        self.proc.stdin.write(PROBE.format(vdd=self.vdd, t3=bits[3], t2=bits[2], t1=bits[1],
                                           t0=bits[0], amp=q_fc * 1e-15 / 1e-9, name=name))
        self.proc.stdin.flush()
        result = os.path.join(self.folder, name + ".txt")
        deadline = time.monotonic() + self.TIMEOUT_S
        while not os.path.exists(result):
            if self.proc.poll() is not None:
                raise MeasureError(f"ngspice ended during {name}; see {self.log_path}")
            if time.monotonic() > deadline:
                raise MeasureError(f"{name} gave no answer in {self.TIMEOUT_S} s")
            time.sleep(0.05)
        errors = self._errors()
        if errors:
            raise MeasureError(f"ngspice: {errors[0]} (see {self.log_path})")
        with open(result) as f:
            return parse_probe(f.readlines(), self.vdd)

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.proc.wait(timeout=30)
        except (OSError, subprocess.TimeoutExpired):
            self.proc.kill()
        self.log.close()


def remembered(fires_at):
    """fires_at(q, code) asked once per charge and code: the bisection asks its brackets again,
    and each probe is a transient."""
    seen = {}

    def fires(q, code):
        key = (round(q, 6), code)
        if key not in seen:
            seen[key] = fires_at(q, code)
        return seen[key]
    return fires


def measure(fires_at):
    """thr_raw, code, thr, lsb from fires_at(q, code)."""
    fires_at = remembered(fires_at)
    thr_raw = firing_charge(lambda q: fires_at(q, 8), TARGET_FC, 0.25)
    code = pick_code(thr_raw)
    if code == 8:
        return {"thr_raw_fc": thr_raw, "trim_code": 8, "thr_fc": thr_raw, "lsb_fc": LSB_FC,
                "residue_fc": thr_raw - TARGET_FC}
    thr = firing_charge(lambda q: fires_at(q, code), thr_raw + (code - 8) * LSB_FC, 0.125)
    lsb = (thr - thr_raw) / (code - 8)
    if lsb <= 0:
        raise MeasureError(f"the trim moves the threshold the wrong way (step {lsb:.3f} fC)")
    # With this sample's own step the pick may move by a code: try that one too and keep
    # whichever lies nearer the target.
    code2 = pick_code(thr_raw, lsb=lsb)
    if code2 != code:
        thr2 = firing_charge(lambda q: fires_at(q, code2), thr_raw + (code2 - 8) * lsb, 0.125)
        if abs(thr2 - TARGET_FC) < abs(thr - TARGET_FC):
            code, thr = code2, thr2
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
    p = Prober(folder, header, netlist, root, vdd)
    try:
        out = measure(p.fires)
    except MeasureError as e:
        print(f"threshold: {e}", file=sys.stderr)
        return 1
    finally:
        p.close()
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    print(f"probes = {p.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
