"""Start-up bench: time until the bias output settles within 5% of its final value.

The record startup.txt holds time, one bias output current (iout) and the supply current
(isup); the supply ramp starts at t = 0. The final value is the mean over the last 2 us; the
figure is the last time the output lies outside +-5% of it (0 if it never does). A final value
under 10% of the nominal 1 uA means the reference did not start, which fails.
Usage (post script): python3 -m measure.startup [DIR]
"""
import os
import sys

import numpy as np

from . import MeasureError, post_main
from .wave import column, read_wrdata, window

NOMINAL_A = 1e-6


def settle_time(t, i, tol=0.05, tail_s=2e-6):
    t = np.asarray(t, float)
    i = np.asarray(i, float)
    _, last = window(t, i, t[-1] - tail_s, t[-1])
    final = float(np.mean(last))
    if abs(final) < 0.1 * NOMINAL_A:
        raise MeasureError(f"final output {final:.3g} A: the reference did not start")
    outside = np.abs(i - final) > tol * abs(final)
    if not np.any(outside):
        return 0.0, final
    k = int(np.nonzero(outside)[0][-1])
    if k == len(t) - 1:
        raise MeasureError("the output is still outside its band at the end of the record")
    return float(t[k + 1]), final


def figures(folder, vdd):
    w = read_wrdata(os.path.join(folder, "startup.txt"))
    t_set, final = settle_time(column(w, "time"), column(w, "iout"))
    return {"t_bias_us": t_set * 1e6, "iout_final_ua": final * 1e6,
            "isup_final_ua": float(column(w, "isup")[-1]) * 1e6}


def main(argv):
    return post_main(argv, "startup", figures)

if __name__ == "__main__":
    sys.exit(main(sys.argv))
