"""Shape bench: peaking time and gain of charge amplifier, shaper and baseline holder.

Records shape_tp<S>_c<CODE>_q<Q>.txt, one per speed S (1: 1 us, 0: 0.5 us) and TAU code, each a
fast charge Q. Peaking time is the time from the charge's arrival to vsh's maximum; gain is
vsh's rise over the charge. The TAU code is the one whose 1 us peaking time lies nearest
1000 ns, as a user calibrates with a test pulse; the 0.5 us setting keeps that code.
Undershoot: at that code, vsh's lowest point after its peak, within the record (2.3 us after
the charge), below the baseline, in % of the rise (undershoot_10_pct, undershoot_05_pct; 0 if
it stays above).
Ballistic deficit: records ramp_tp<S>_fast_q100.txt and ramp_tp<S>_ramp_q100.txt (100 fC fast
and as a 500 ns ramp, at that code): deficit_10_pct and deficit_05_pct = 1 - ramp rise / fast rise.
Usage (post script): python3 -m measure.shape [DIR]
"""
import glob
import os
import re
import sys

import numpy as np

from . import MeasureError, post_main
from .event import charge_from_name, charge_time
from .wave import column, peak, read_wrdata, window

TARGET_10_NS = 1000.0


def peaking(w):
    """(peaking time in ns, rise in V) of one record."""
    t, vsh = column(w, "time"), column(w, "vsh")
    t_q = charge_time(w)
    _, base = window(t, vsh, t_q - 200e-9, t_q)
    t_max, v_max = peak(t, vsh, t_q, t[-1])
    if t_max >= t[-1] - 10e-9:
        raise MeasureError("vsh still rising at the end of the record")
    rise = v_max - float(np.mean(base))
    if rise <= 1e-3 or t_max <= t_q + 20e-9:
        raise MeasureError(f"no pulse on vsh (rise {1e3 * rise:.2f} mV)")
    return (t_max - t_q) * 1e9, rise


def pick_code(tpeaks_ns, target=TARGET_10_NS):
    """The code whose peaking time lies nearest the target; ties go to the lower code."""
    if not tpeaks_ns:
        raise MeasureError("no peaking times to pick a code from")
    return min(sorted(tpeaks_ns), key=lambda c: abs(tpeaks_ns[c] - target))


def undershoot(w):
    """vsh's lowest point after its peak, below the baseline before the charge, in % of the rise
    (0 when it stays above the baseline)."""
    t, vsh = column(w, "time"), column(w, "vsh")
    t_q = charge_time(w)
    _, base = window(t, vsh, t_q - 200e-9, t_q)
    t_max, v_max = peak(t, vsh, t_q, t[-1])
    b = float(np.mean(base))
    rise = v_max - b
    if rise <= 1e-3:
        raise MeasureError("no pulse on vsh")
    after = vsh[t > t_max]
    if len(after) < 10:
        raise MeasureError("no record after the peak")
    return max(0.0, (b - float(np.min(after))) / rise * 100.0)


def deficit(fast, ramp):
    """Ballistic deficit in % of the fast pulse's rise: 1 - ramp rise / fast rise."""
    _, r_fast = peaking(fast)
    _, r_ramp = peaking(ramp)
    return (1.0 - r_ramp / r_fast) * 100.0


def deficits(folder):
    """deficit_10_pct and deficit_05_pct from the ramp records; both must be there."""
    out = {}
    for tp, name in ((1, "deficit_10_pct"), (0, "deficit_05_pct")):
        paths = [os.path.join(folder, f"ramp_tp{tp}_{kind}_q100.txt") for kind in ("fast", "ramp")]
        for p in paths:
            if not os.path.exists(p):
                raise MeasureError(f"missing ballistic-deficit record {os.path.basename(p)}")
        out[name] = deficit(read_wrdata(paths[0]), read_wrdata(paths[1]))
    return out


def run(folder):
    """Figures of the shape bench. A record with no pulse leaves out the figures that need it
    (a row that reads one then fails as not measured) and is named on stderr."""
    res = {}
    missing = []
    for path in sorted(glob.glob(os.path.join(folder, "shape_tp*_c*_q*.txt"))):
        name = os.path.splitext(os.path.basename(path))[0]
        m = re.match(r"shape_tp([01])_c(\d)_", name)
        if not m:
            raise MeasureError(f"unreadable record name {name}")
        tp, code = int(m.group(1)), int(m.group(2))
        try:
            tpk, rise = peaking(read_wrdata(path))
        except MeasureError as e:
            missing.append(f"{name}: {e}")
            continue
        res[(tp, code)] = (tpk, rise / charge_from_name(name))
    for line in missing:
        print(f"shape: {line}", file=sys.stderr)
    codes10 = {c: v[0] for (tp, c), v in res.items() if tp == 1}
    if not codes10:
        raise MeasureError("no 1 us record with a pulse")
    code = pick_code(codes10)
    out = {"tau_code": code, "tpeak_10_ns": res[(1, code)][0]}
    if (0, code) in res:
        out["tpeak_05_ns"] = res[(0, code)][0]
    for tp, name in ((1, "undershoot_10_pct"), (0, "undershoot_05_pct")):
        if (tp, code) in res:
            out[name] = undershoot(read_wrdata(
                os.path.join(folder, f"shape_tp{tp}_c{code}_q10.txt")))
    gains = [g for (_, g) in res.values()]
    if not missing:
        mean = float(np.mean(gains))
        out["gain_spread_pct"] = (max(gains) - min(gains)) / mean * 100.0
    out.update(deficits(folder))
    for (tp, c), (tpk, g) in sorted(res.items()):
        out[f"g_tp{tp}_c{c}_mv_per_fc"] = g * 1e3
        out[f"tpk_tp{tp}_c{c}_ns"] = tpk
    return out


def main(argv):
    return post_main(argv, "shape", lambda folder, vdd: run(folder))

if __name__ == "__main__":
    sys.exit(main(sys.argv))
