"""Stability bench: phase margin from loop-gain records.

Each record stab_<loop>_<case>.txt holds frequency, the loop gain's magnitude in dB (lm) and
its phase in degrees (lp, unwrapped, 0 at low frequency for negative feedback). The phase
margin of a record is 180 + phase where the magnitude falls through 0 dB, interpolated in
log frequency, with the phase taken in (-270, 90] degrees; with several such crossings the
smallest margin counts. A local loop inside a slower outer loop (the baseline holder) may start
below 0 dB at low frequency, where the outer loop nulls it; only falling crossings count. A
loop's figure is the worst of its cases. Usage (post script): python3 -m measure.stab [DIR]
"""
import glob
import math
import os
import re
import sys

import numpy as np

from . import MeasureError, post_main
from .wave import column, read_wrdata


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


def run(folder):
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
    out = {}
    for loop, cases in sorted(loops.items()):
        for pm, fc, case in cases:
            out[f"pm_{loop}_{case}_deg"] = pm
            out[f"fc_{loop}_{case}_mhz"] = fc / 1e6
        out[f"pm_{loop}_deg"] = min(c[0] for c in cases)
    return out


def main(argv):
    return post_main(argv, "stab", lambda folder, vdd: run(folder))

if __name__ == "__main__":
    sys.exit(main(sys.argv))
