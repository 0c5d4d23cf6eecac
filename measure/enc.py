"""Noise bench: ENC estimate from ngspice .noise and a transient of the same circuit.

The output noise density at vsh (V/sqrt(Hz)) is integrated in power over 1 kHz to 100 MHz
(trapezoids in frequency); the gain per electron is vsh's rise for a known fast charge over that
charge in electrons. ENC = output rms / gain per electron. It is an estimate: ngspice's .noise is
small-signal at the operating point.
Usage (post script): python3 -m measure.enc [DIR]
"""
import os
import sys

import numpy as np

from . import MeasureError, post_main
from .event import charge_from_name
from .shape import peaking
from .wave import column, read_wrdata

Q_E = 1.602176634e-19
F_LO, F_HI = 1e3, 100e6


def integrated_rms(freq, density):
    f = np.asarray(freq, float)
    s = np.asarray(density, float)
    if len(f) < 10 or np.any(np.diff(f) <= 0):
        raise MeasureError("the noise spectrum needs ten or more rising frequencies")
    if f[0] > F_LO * 1.01 or f[-1] < F_HI * 0.99:
        raise MeasureError(f"the spectrum spans {f[0]:.3g}..{f[-1]:.3g} Hz, not 1 kHz..100 MHz")
    if np.any(s < 0):
        raise MeasureError("negative noise density")
    sel = (f >= F_LO * 0.999) & (f <= F_HI * 1.001)
    return float(np.sqrt(np.trapezoid(s[sel] ** 2, f[sel])))


def enc_electrons(v_rms, rise_v, charge_fc):
    if rise_v <= 0 or charge_fc <= 0:
        raise MeasureError("the calibration pulse has no positive rise")
    gain_per_e = rise_v / (charge_fc * 1e-15 / Q_E)
    return v_rms / gain_per_e


def run(folder):
    spec = read_wrdata(os.path.join(folder, "noise_spectrum.txt"), scale="frequency")
    f = column(spec, "frequency")
    s = column(spec, "onoise_spectrum")
    v_rms = integrated_rms(f, s)
    tran_name = [n for n in os.listdir(folder) if n.startswith("noise_cal_q")]
    if len(tran_name) != 1:
        raise MeasureError("expected one calibration record noise_cal_qNN.txt")
    w = read_wrdata(os.path.join(folder, tran_name[0]))
    tpk, rise = peaking(w)
    q = charge_from_name(os.path.splitext(tran_name[0])[0])
    return {"vnoise_uv": v_rms * 1e6, "cal_tpeak_ns": tpk,
            "cal_gain_mv_per_fc": rise / q * 1e3, "enc_e": enc_electrons(v_rms, rise, q)}


def main(argv):
    return post_main(argv, "noise", lambda folder, vdd: run(folder))

if __name__ == "__main__":
    sys.exit(main(sys.argv))
