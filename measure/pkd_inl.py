"""Peak detector alone (drawn and extracted): held-peak INL over 12 to 600 mV.

Each record pkd_<shape>_<k>.txt holds one pulse: vs (the shaped source before the shaper's output
network), vh, pf and trk. The input height is the largest vs less vs before the pulse; the held
value is vh 2 us after pf (its first rise after trk falls) less vh before the pulse. For each shape
(fast, ramp) a least-squares line through (input, held) gives the gain; the INL is the largest
residual as a percentage of the 600 mV full scale. The figure is the worse of the two shapes.
Usage (post script): python3 -m measure.pkd_inl [DIR]
"""
import glob
import os
import re
import sys

import numpy as np

from . import MeasureError, post_main
from .wave import column, crossings, read_wrdata, value_at

FULL_SCALE_V = 0.600
READ_AFTER_PF_S = 2e-6
SHAPES = ("fast", "ramp")


def pulse_start(t, vs):
    """Time of the last sample at the source's starting level before it rises."""
    base = vs[0]
    moved = np.nonzero(np.abs(vs - base) > 1e-6)[0]
    if len(moved) == 0:
        raise MeasureError("the source never leaves its baseline: no pulse in the record")
    if moved[0] == 0:
        raise MeasureError("the record starts inside the pulse")
    return float(t[moved[0] - 1])


def held_point(w, vdd):
    """(input height, held value) of one record."""
    t, vs, vh = column(w, "time"), column(w, "vs"), column(w, "vh")
    t_start = pulse_start(t, vs)
    height = float(np.max(vs) - vs[0])
    half = 0.5 * vdd
    arm = crossings(t, column(w, "trk"), half, "fall", start=t_start)
    if not arm:
        raise MeasureError("trk never fell after the pulse started")
    rises = crossings(t, column(w, "pf"), half, "rise", start=arm[0])
    if not rises:
        raise MeasureError("no pf after arming")
    held = value_at(t, vh, rises[0] + READ_AFTER_PF_S) - value_at(t, vh, t_start)
    return height, held


def inl_percent(heights, helds):
    h = np.asarray(heights, float)
    a = np.asarray(helds, float)
    if len(h) < 3 or len(h) != len(a):
        raise MeasureError("an INL fit needs at least three (height, held) points")
    if len(set(np.round(h, 6).tolist())) != len(h):
        raise MeasureError("repeated heights in the INL set")
    gain, offset = np.polyfit(h, a, 1)
    if gain <= 0:
        raise MeasureError(f"non-positive gain {gain:.4g}")
    resid = a - (gain * h + offset)
    return float(np.max(np.abs(resid)) / FULL_SCALE_V * 100.0), float(gain)


def run(folder, vdd):
    pts = {}
    for path in sorted(glob.glob(os.path.join(folder, "pkd_*_*.txt"))):
        m = re.match(r"pkd_([a-z]+)_\d+$", os.path.splitext(os.path.basename(path))[0])
        if not m or m.group(1) not in SHAPES:
            raise MeasureError(f"record {path} is not pkd_fast_N or pkd_ramp_N")
        pts.setdefault(m.group(1), []).append(held_point(read_wrdata(path), vdd))
    if sorted(pts) != sorted(SHAPES):
        raise MeasureError(f"records for shapes {sorted(pts)}, expected fast and ramp")
    return {s: inl_percent(*zip(*sorted(pts[s]))) for s in SHAPES}


def figures(folder, vdd):
    res = run(folder, vdd)
    out = {f"inl_{s}_pct": res[s][0] for s in SHAPES}
    out.update({f"gain_{s}": res[s][1] for s in SHAPES})
    out["inl_pct"] = max(res[s][0] for s in SHAPES)
    return out


def main(argv):
    return post_main(argv, "pkd_inl", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
