"""Walk bench: event time read from the TAC, as the chip reads it.

t_event = t_STOP - (V_TAC - V_TAC0) / slope, with V_TAC read on the readout bus after STOP,
V_TAC0 its level before the event, and the slope taken from two runs of one charge (the 20 fC
ramp event and a run of it with a later STOP) whose STOPs lie apart. Walk is the spread (largest less smallest) of t_event - t_charge over the charges of
one input shape. Usage (post script): python3 -m measure.walk [DIR]
"""
import glob
import os
import sys

from . import MeasureError, post_main
from .event import charge_from_name, charge_time, pf_time, stop_time
from .wave import column, read_wrdata, value_at

SETTLE_S = 0.3e-6    # TAC_OUT read this long after STOP, on the readout bus
SLOPE_Q_FC = 20                   # the slope's first run: the 20 fC ramp event (STOP 2.2 us after)
SLOPE_LATE = "walk_slope_late"    # its second: the same charge, STOP 4.6 us after it


def tac_reading(w, vdd):
    """(t_charge, t_stop, dV) of one record, whose event must have been armed and found (pf
    before STOP): a TAC that never ran gives no event time."""
    t_q = charge_time(w)
    t_stop = stop_time(w, vdd, t_q)
    pf_time(w, vdd, t_q, t_stop)
    t, tac = column(w, "time"), column(w, "tac")
    return t_q, t_stop, value_at(t, tac, t_stop + SETTLE_S) - value_at(t, tac, t_q)


def slope(reading_a, reading_b):
    (_, ta, va), (_, tb, vb) = reading_a, reading_b
    if abs(tb - ta) < 0.2e-6:
        raise MeasureError("the two slope runs' STOPs are closer than 0.2 us")
    s = (vb - va) / (tb - ta)
    if s <= 0:
        raise MeasureError(f"TAC slope {s:.4g} V/s is not positive")
    return s


def event_delay(reading, s):
    t_q, t_stop, dv = reading
    if dv <= 0:
        raise MeasureError("the TAC did not ramp in this event")
    return t_stop - dv / s - t_q


def spread(values):
    if len(values) < 2:
        raise MeasureError("a walk needs at least two charges")
    return max(values) - min(values)


def run(folder, vdd):
    rec = {}
    for path in sorted(glob.glob(os.path.join(folder, "walk_*.txt"))):
        name = os.path.splitext(os.path.basename(path))[0]
        rec[name] = read_wrdata(path)
    early = [n for n in rec if n.startswith("walk_ramp_q") and charge_from_name(n) == SLOPE_Q_FC]
    if len(early) != 1 or SLOPE_LATE not in rec:
        raise MeasureError(f"no slope runs: the {SLOPE_Q_FC} fC ramp event and {SLOPE_LATE}")
    s = slope(tac_reading(rec[early[0]], vdd), tac_reading(rec[SLOPE_LATE], vdd))
    out = {"slope_v_per_us": s * 1e-6}
    top = max(float(column(w, "tac").max()) for w in rec.values())
    out["tac_top_v"] = top
    for shape in ("ramp", "fast"):
        names = [n for n in rec if n.startswith(f"walk_{shape}_q")]
        delays = {charge_from_name(n): event_delay(tac_reading(rec[n], vdd), s) for n in names}
        if len(delays) < 2:
            raise MeasureError(f"fewer than two {shape} records")
        out[f"walk_{shape}_ns"] = spread(list(delays.values())) * 1e9
        for q, d in sorted(delays.items()):
            out[f"t_event_{shape}_q{q:g}_ns"] = d * 1e9
    return out


def figures(folder, vdd):
    out = run(folder, vdd)
    out["walk_ns"] = out["walk_ramp_ns"]
    return out


def main(argv):
    return post_main(argv, "walk", figures)

if __name__ == "__main__":
    sys.exit(main(sys.argv))
