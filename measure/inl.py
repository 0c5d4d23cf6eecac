"""INL bench: held amplitude against charge, residual from a least-squares line.

For each shape (fast pulse, 500 ns ramp), the held amplitude of each charge is PK_OUT 2 us
after pf less PK_OUT at the charge's arrival. A least-squares line through (Q, amplitude) gives
the gain; the INL is the largest residual as a percentage of full scale (the line's value span
over 100 fC). The figure is the worse of the two shapes.
Usage (post script): python3 -m measure.inl [DIR]
"""
import glob
import os
import sys

import numpy as np

from . import MeasureError, post_main
from .event import charge_from_name, charge_time, pf_time, stop_time
from .wave import column, read_wrdata, value_at

FULL_SCALE_FC = 100.0
READ_AFTER_PF_S = 2e-6


def held_amplitude(w, vdd):
    t_q = charge_time(w)
    t_stop = stop_time(w, vdd, t_q)
    t_pf = pf_time(w, vdd, t_q, t_stop)
    t, pk = column(w, "time"), column(w, "pk")
    return value_at(t, pk, t_pf + READ_AFTER_PF_S) - value_at(t, pk, t_q)


def inl_percent(charges_fc, amps_v):
    q = np.asarray(charges_fc, float)
    a = np.asarray(amps_v, float)
    if len(q) < 3 or len(q) != len(a):
        raise MeasureError("an INL fit needs at least three (charge, amplitude) points")
    if len(set(q.tolist())) != len(q):
        raise MeasureError("repeated charges in the INL set")
    gain, offset = np.polyfit(q, a, 1)
    if gain <= 0:
        raise MeasureError(f"non-positive gain {gain:.4g} V/fC")
    resid = a - (gain * q + offset)
    return float(np.max(np.abs(resid)) / (gain * FULL_SCALE_FC) * 100.0), float(gain)


def excursion(w):
    """Largest rise of the charge amplifier's output above its level at the charge's arrival."""
    t, v = column(w, "time"), column(w, "vcsa")
    return float(np.max(v) - value_at(t, v, charge_time(w)))


def run(folder, vdd):
    shapes = {}
    exc = 0.0
    for path in sorted(glob.glob(os.path.join(folder, "inl_*_q*.txt"))):
        name = os.path.splitext(os.path.basename(path))[0]
        shape = name.split("_")[1]
        w = read_wrdata(path)
        shapes.setdefault(shape, []).append((charge_from_name(name), held_amplitude(w, vdd)))
        if "vcsa" in w:
            exc = max(exc, excursion(w))
    if sorted(shapes) != ["fast", "ramp"]:
        raise MeasureError(f"records for shapes {sorted(shapes)}, expected fast and ramp")
    out = {}
    for shape, pts in shapes.items():
        q, a = zip(*sorted(pts))
        out[shape] = inl_percent(q, a)
    return out, exc


def figures(folder, vdd):
    res, exc = run(folder, vdd)
    out = {f"inl_{s}_pct": res[s][0] for s in ("fast", "ramp")}
    out.update({f"gain_{s}_mv_per_fc": res[s][1] * 1e3 for s in ("fast", "ramp")})
    out["vcsa_excursion_mv"] = exc * 1e3
    out["inl_pct"] = max(res["fast"][0], res["ramp"][0])
    return out


def main(argv):
    return post_main(argv, "inl", figures)

if __name__ == "__main__":
    sys.exit(main(sys.argv))
