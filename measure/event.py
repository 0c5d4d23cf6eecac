"""Timing marks shared by the event benches: charge arrival, arming, peak found, STOP."""
import re

import numpy as np

from . import MeasureError
from .wave import column, crossings, first_crossing


def charge_time(w):
    """Time at which the injected charge current starts (column iq)."""
    t, iq = column(w, "time"), np.abs(column(w, "iq"))
    top = float(np.max(iq))
    if top <= 0:
        raise MeasureError("no charge current in the record")
    return float(t[np.argmax(iq > 0.05 * top)])


def pf_time(w, vdd, t_q, end):
    """First rising pf after the sequencer armed (trk fell) following the charge."""
    t, half = column(w, "time"), 0.5 * vdd
    arm = crossings(t, column(w, "trk"), half, "fall", start=t_q, end=end)
    if not arm:
        raise MeasureError("the sequencer never armed after the charge")
    rises = crossings(t, column(w, "pf"), half, "rise", start=arm[0], end=end)
    if not rises:
        raise MeasureError("no pf after arming")
    return rises[0]


def stop_time(w, vdd, start):
    return first_crossing(column(w, "time"), column(w, "stop"), 0.5 * vdd, "rise", start=start)


def charge_from_name(name):
    """Charge in fC from a record name such as inl_fast_q035 (035 fC)."""
    m = re.search(r"_q(\d+(?:p\d+)?)(?:_|$)", name)
    if not m:
        raise MeasureError(f"record name {name!r} carries no charge (_qNNN)")
    return float(m.group(1).replace("p", "."))
