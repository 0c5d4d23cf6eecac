"""Peak detector alone (drawn and extracted): held-peak INL over 12 to 600 mV, and the time from
the input's peak to peak-found (pf).

Each record pkd_<shape>_<k>.txt holds one pulse: vs (the shaped source before the shaper's output
network), vin (the block's input), vref (the same network unloaded: the input free of the block's
kicks back through the network's resistor), vh, pf and trk. The input height is the largest vs less vs
before the pulse; the held value is vh 2 us after pf (its first rise after trk falls) less vh
before the pulse. For each shape (fast, ramp) a least-squares line through (input, held) gives the
gain; the INL is the largest residual as a percentage of the 600 mV full scale. The figure is the
worse of the two shapes.
t_pf - t_peak: pf's first rise after arming less the time of the input's peak (the top of a cubic
fitted to vref within 100 ns of its largest sample; vin itself is kicked up by the hld edge, which
can stand above a small pulse's top when pf comes 100 ns after it; a parabola's vertex would sit 2 ns late on the
shaped pulse's uneven top). The architecture's review DR-5 reads it on the
fast shape at 5 and 100 fC (30 and 600 mV at 6 mV/fC): tpf_5fc_ns, tpf_100fc_ns and their
difference tpf_diff_ns (5 fC less 100 fC), the peak detector's part of the channel's walk. Also
printed: the least and greatest t_pf - t_peak over every record, and the least and greatest held
error (held value less input height).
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
PEAK_FIT_S = 100e-9             # half-width of the parabola fitted around vin's largest sample
TPF_HEIGHTS_V = {"5fc": 0.030, "100fc": 0.600}   # DR-5's two charges at 6 mV/fC, fast shape


def pulse_start(t, vs):
    """Time of the last sample at the source's starting level before it rises."""
    base = vs[0]
    moved = np.nonzero(np.abs(vs - base) > 1e-6)[0]
    if len(moved) == 0:
        raise MeasureError("the source never leaves its baseline: no pulse in the record")
    if moved[0] == 0:
        raise MeasureError("the record starts inside the pulse")
    return float(t[moved[0] - 1])


def peak_time(t, v):
    """Time of v's peak: the top of a cubic fitted within PEAK_FIT_S of its largest sample."""
    i = int(np.argmax(v))
    if t[i] - t[0] < PEAK_FIT_S or t[-1] - t[i] < PEAK_FIT_S:
        raise MeasureError("the input's peak lies at an end of the record")
    m = np.abs(t - t[i]) <= PEAK_FIT_S
    if np.count_nonzero(m) < 5:
        raise MeasureError("too few samples around the input's peak")
    c = np.polyfit((t[m] - t[i]) / PEAK_FIT_S, v[m], 3)
    slope, bend = np.polyder(c), np.polyder(c, 2)
    tops = [r.real for r in np.roots(slope)
            if abs(r.imag) < 1e-9 and abs(r.real) <= 1.0 and np.polyval(bend, r.real) < 0]
    if not tops:
        raise MeasureError("no rounded peak within the fitted window")
    return float(t[i] + min(tops, key=abs) * PEAK_FIT_S)


def event(w, vdd):
    """(input height, held value, t_pf - t_peak in s) of one record."""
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
    return height, held, rises[0] - peak_time(t, column(w, "vref"))


def held_point(w, vdd):
    """(input height, held value) of one record."""
    return event(w, vdd)[:2]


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


def events(folder, vdd):
    """{shape: [(height, held, t_pf - t_peak), ...] sorted by height} of every record."""
    pts = {}
    for path in sorted(glob.glob(os.path.join(folder, "pkd_*_*.txt"))):
        m = re.match(r"pkd_([a-z]+)_\d+$", os.path.splitext(os.path.basename(path))[0])
        if not m or m.group(1) not in SHAPES:
            raise MeasureError(f"record {path} is not pkd_fast_N or pkd_ramp_N")
        pts.setdefault(m.group(1), []).append(event(read_wrdata(path), vdd))
    if sorted(pts) != sorted(SHAPES):
        raise MeasureError(f"records for shapes {sorted(pts)}, expected fast and ramp")
    return {s: sorted(pts[s]) for s in SHAPES}


def run(folder, vdd):
    ev = events(folder, vdd)
    return {s: inl_percent([e[0] for e in ev[s]], [e[1] for e in ev[s]]) for s in SHAPES}


def tpf_at(evs, height):
    """t_pf - t_peak of the one record whose height is within 1% of `height`."""
    hits = [e[2] for e in evs if abs(e[0] - height) <= 0.01 * height]
    if len(hits) != 1:
        raise MeasureError(f"{len(hits)} fast records of height {height * 1e3:.0f} mV, expected one")
    return hits[0]


def figures(folder, vdd):
    ev = events(folder, vdd)
    res = {s: inl_percent([e[0] for e in ev[s]], [e[1] for e in ev[s]]) for s in SHAPES}
    out = {f"inl_{s}_pct": res[s][0] for s in SHAPES}
    out.update({f"gain_{s}": res[s][1] for s in SHAPES})
    out["inl_pct"] = max(res[s][0] for s in SHAPES)
    for name, h in TPF_HEIGHTS_V.items():
        out[f"tpf_{name}_ns"] = tpf_at(ev["fast"], h) * 1e9
    out["tpf_diff_ns"] = out["tpf_5fc_ns"] - out["tpf_100fc_ns"]
    every = [e for s in SHAPES for e in ev[s]]
    out["tpf_least_ns"] = min(e[2] for e in every) * 1e9
    out["tpf_greatest_ns"] = max(e[2] for e in every) * 1e9
    out["held_err_least_mv"] = min(e[1] - e[0] for e in every) * 1e3
    out["held_err_greatest_mv"] = max(e[1] - e[0] for e in every) * 1e3
    return out


def main(argv):
    return post_main(argv, "pkd_inl", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
