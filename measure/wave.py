"""Waveform access: ngspice wrdata tables (with wr_singlescale and wr_vecnames), edges, levels."""
import math
import os

import numpy as np

from . import MeasureError


def read_wrdata(path, scale="time"):
    """Read a wrdata table with a header of vector names: {name: array}. Its first column, the
    scale ('time', or 'frequency' for a spectrum), must rise."""
    if not os.path.exists(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as f:
        header = f.readline().split()
        rows = []
        for n, line in enumerate(f, start=2):
            if not line.strip():
                continue
            parts = line.split()
            if len(parts) != len(header):
                raise MeasureError(f"{path}:{n}: {len(parts)} columns, header has {len(header)}")
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                raise MeasureError(f"{path}:{n}: unreadable number in {line.strip()[:60]!r}")
    if not header or not rows:
        raise MeasureError(f"{path}: empty waveform file")
    if len(rows) < 3:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    names = [h.lower() for h in header]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names")
    out = {name: data[:, i] for i, name in enumerate(names)}
    if names[0] != scale:
        raise MeasureError(f"{path}: first column is {names[0]!r}, not {scale!r}")
    if np.any(np.diff(out[scale]) < 0):
        raise MeasureError(f"{path}: {scale} goes backwards")
    return out


def column(w, name):
    key = name.lower()
    if key not in w:
        raise MeasureError(f"no vector {name} in the waveform (have {sorted(w)})")
    return w[key]


def value_at(t, v, at):
    """Linear interpolation of v at time `at`, which must lie inside the record."""
    if at < t[0] or at > t[-1]:
        raise MeasureError(f"time {at:.4g} s is outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    return float(np.interp(at, t, v))


def crossings(t, v, level, direction, start=None, end=None):
    """Times at which v crosses `level` going 'rise' or 'fall', linearly interpolated."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction {direction!r} is neither rise nor fall")
    lo = t[0] if start is None else start
    hi = t[-1] if end is None else end
    out = []
    above = v > level
    for i in range(1, len(t)):
        if t[i] < lo or t[i - 1] > hi:
            continue
        if direction == "rise" and not above[i - 1] and above[i]:
            pass
        elif direction == "fall" and above[i - 1] and not above[i]:
            pass
        else:
            continue
        dv = v[i] - v[i - 1]
        tc = t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / dv if dv != 0 else t[i]
        if lo <= tc <= hi:
            out.append(float(tc))
    return out


def first_crossing(t, v, level, direction, start=None, end=None):
    c = crossings(t, v, level, direction, start, end)
    if not c:
        raise MeasureError(f"no {direction} through {level:.4g} between {start} and {end}")
    return c[0]


def window(t, v, start, end):
    """Samples of v with start <= t <= end (at least two)."""
    sel = (t >= start) & (t <= end)
    if np.count_nonzero(sel) < 2:
        raise MeasureError(f"fewer than two samples between {start:.4g} and {end:.4g} s")
    return t[sel], v[sel]


def peak(t, v, start, end):
    """(time, value) of the maximum of v in [start, end], refined by a parabola through the
    highest sample and its neighbours (the record's fixed step is coarser than the walk)."""
    tw, vw = window(t, v, start, end)
    i = int(np.argmax(vw))
    if 0 < i < len(vw) - 1:
        t0, t1, t2 = tw[i - 1], tw[i], tw[i + 1]
        y0, y1, y2 = vw[i - 1], vw[i], vw[i + 1]
        denom = (t0 - t1) * (t0 - t2) * (t1 - t2)
        if denom != 0:
            a = (t2 * (y1 - y0) + t1 * (y0 - y2) + t0 * (y2 - y1)) / denom
            b = (t2 * t2 * (y0 - y1) + t1 * t1 * (y2 - y0) + t0 * t0 * (y1 - y2)) / denom
            if a < 0:
                tp = -b / (2 * a)
                if t0 <= tp <= t2:
                    c = y1 - a * t1 * t1 - b * t1
                    return float(tp), float(a * tp * tp + b * tp + c)
    return float(tw[i]), float(vw[i])


def logic_high(v, vdd):
    return v > 0.5 * vdd


def figure_line(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"figure {name} has no finite value")
    return f"{name} = {value:.6g}"
