"""Peak-detector bench (pkd alone): held error and pf delay at a few amplitudes.

Each record pkd_hold_q<fC>.txt is one shaped pulse of that charge (6 mV/fC) starting at
PULSE_START_S, with time, ref (the pulse given to the peak detector, unloaded, free of the kicks
that the detector's own edges send back into its input), vh, pf and trk. For each:
- the baseline of ref and vh at BASE_AT_S, before the pulse; arming is trk's fall;
- the true peak, the maximum of ref (parabola through the highest samples);
- t_pf, pf's first rise after arming; the held amplitude, vh 2 us after t_pf less vh's baseline;
- held_err_q<fC>_mv, the held amplitude less ref's rise, and pf_delay_q<fC>_ns, t_pf less the
  true peak's time.
held_inl_pct is the largest residual of the held amplitudes from a least-squares line through
(ref's rise, held amplitude), in % of the 600 mV full scale (the peak detector's share of the
INL row); pf_walk_ns is the spread (largest less smallest) of pf_delay over the charges from
5 fC up (the walk row's range).
At rest, tracking before the pulse (BASE_AT_S), the pf comparator compares x, Mh's gate, with vpf,
the replica's gate at I_PF: pf_rest_margin_mv is vpf - x there (least over the records; positive
is pf low, as tracking at rest must be) and pf_rest_high is 1 if pf is high there in any record (a
channel that rests with pf high cannot arm). Usage (post script): python3 -m measure.pkd_hold [DIR]
"""
import glob
import os
import re
import sys

import numpy as np

from . import MeasureError, post_main
from .wave import column, crossings, peak, read_wrdata, value_at

PULSE_START_S = 0.3e-6
BASE_AT_S = 0.2e-6
READ_AFTER_PF_S = 2e-6
FULL_SCALE_V = 0.600
WALK_FROM_FC = 5.0


def rest(w, vdd):
    """(vpf - x in V, pf high 0/1) at rest, tracking before the pulse."""
    t = column(w, "time")
    x, vpf, pf = (column(w, n) for n in ("v(xpkd.x)", "v(xpkd.vpf)", "v(pf)"))
    if t[0] > BASE_AT_S:
        raise MeasureError(f"the record starts at {t[0]:.3g} s, after the baseline time")
    margin = value_at(t, vpf, BASE_AT_S) - value_at(t, x, BASE_AT_S)
    return margin, int(value_at(t, pf, BASE_AT_S) > 0.5 * vdd)


def one(w, vdd):
    """(rise of ref, held amplitude, t_pf - t_peak) of one record, in V, V and s."""
    t = column(w, "time")
    ref, vh, pf, trk = (column(w, n) for n in ("v(ref)", "v(vh)", "v(pf)", "v(trk)"))
    if t[0] > BASE_AT_S:
        raise MeasureError(f"the record starts at {t[0]:.3g} s, after the baseline time")
    falls = crossings(t, trk, 0.5 * vdd, "fall", start=PULSE_START_S)
    if len(falls) != 1:
        raise MeasureError(f"trk falls {len(falls)} times after the pulse starts, not once")
    t_arm = falls[0]
    rises = crossings(t, pf, 0.5 * vdd, "rise", start=t_arm)
    if not rises:
        raise MeasureError("pf does not rise after arming")
    t_pf = rises[0]
    t_pk, v_pk = peak(t, ref, PULSE_START_S, t[-1])
    if t_pk >= t[-1]:
        raise MeasureError("the pulse is still rising at the end of the record")
    rise = v_pk - value_at(t, ref, BASE_AT_S)
    if rise <= 0:
        raise MeasureError("no pulse on ref")
    held = value_at(t, vh, t_pf + READ_AFTER_PF_S) - value_at(t, vh, BASE_AT_S)
    return rise, held, t_pf - t_pk


def held_inl_pct(rises, helds):
    r = np.asarray(rises, float)
    h = np.asarray(helds, float)
    if len(r) < 3 or len(r) != len(h):
        raise MeasureError("the held-amplitude fit needs three or more points")
    gain, offset = np.polyfit(r, h, 1)
    if gain <= 0:
        raise MeasureError(f"held amplitude falls with the input (gain {gain:.3g})")
    return float(np.max(np.abs(h - (gain * r + offset))) / FULL_SCALE_V * 100.0)


def figures(folder, vdd):
    pts, rests = [], []
    for path in glob.glob(os.path.join(folder, "pkd_hold_q*.txt")):
        m = re.fullmatch(r"pkd_hold_q(\d+(?:\.\d+)?)\.txt", os.path.basename(path))
        if not m:
            raise MeasureError(f"unreadable record name {os.path.basename(path)}")
        w = read_wrdata(path)
        pts.append((float(m.group(1)), one(w, vdd)))
        rests.append(rest(w, vdd))
    if len(pts) < 3:
        raise MeasureError(f"{len(pts)} pkd_hold records, need three or more")
    pts.sort()
    out = {}
    for q, (rise, held, dt) in pts:
        tag = f"{q:g}".replace(".", "p")
        out[f"held_err_q{tag}_mv"] = (held - rise) * 1e3
        out[f"pf_delay_q{tag}_ns"] = dt * 1e9
    out["held_inl_pct"] = held_inl_pct([p[1][0] for p in pts], [p[1][1] for p in pts])
    walk = [p[1][2] for p in pts if p[0] >= WALK_FROM_FC]
    if len(walk) < 2:
        raise MeasureError("fewer than two records from 5 fC up for the pf walk")
    out["pf_walk_ns"] = (max(walk) - min(walk)) * 1e9
    out["pf_rest_margin_mv"] = min(r[0] for r in rests) * 1e3
    out["pf_rest_high"] = max(r[1] for r in rests)
    return out


def main(argv):
    return post_main(argv, "pkd_hold", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
