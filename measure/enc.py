"""Noise bench: ENC estimate from ngspice .noise and a transient of the same circuit.

The output noise density at vsh (V/sqrt(Hz)) is integrated in power over 1 kHz to 100 MHz
(trapezoids in frequency); the gain per electron is vsh's rise for a known fast charge over that
charge in electrons. ENC = output rms / gain per electron. It is an estimate: ngspice's .noise is
small-signal at the operating point. enc_ramp_e refers the same noise to the gain for the same
charge as a 500 ns ramp (record noise_ramp_qNN.txt), which the ballistic deficit lowers.

The shares: ngspice's integrated noise per generator (the noise2 plot of `noise ... 1`, written
as an ASCII raw file) is grouped by instance path into the parts below, summed in power, and each
part is given in electrons as enc_e x sqrt(part / total), so that the parts add in quadrature to
enc_e. The parts must add up to ngspice's own total within 1%, and the named parts must be there.
Usage (post script): python3 -m measure.enc [DIR]
"""
import bisect
import os
import re
import sys

import numpy as np

from . import MeasureError, post_main
from .event import charge_from_name
from .shape import peaking
from .wave import column, read_wrdata

Q_E = 1.602176634e-19
F_LO, F_HI = 1e3, 100e6

# part name: instance-path test on a generator's name (after onoise_total), first match wins
PARTS = [
    ("enc_m1_e", lambda n: ".xcsa.xm1." in n),                  # the csa's input device
    ("enc_reset_e", lambda n: re.search(r"\.xcsa\.xmf\d+\.", n) is not None),  # Mf
    ("enc_fold_e", lambda n: ".xcsa." in n),                    # fold, load, cascode, gate bias
    ("enc_shaper_e", lambda n: ".xshp." in n),
    ("enc_blh_e", lambda n: ".xblh." in n),
    ("enc_bias_e", lambda n: ".xbias." in n),
    ("enc_leak_e", lambda n: re.fullmatch(r"[._]rsh(_thermal)?", n) is not None),  # 2qI
    ("enc_bench_e", lambda n: True),                            # VBLR's source, pin resistors
]
NEEDED = ("enc_m1_e", "enc_reset_e", "enc_fold_e", "enc_shaper_e", "enc_leak_e")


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


def read_ascii_raw(path):
    """{vector name: first value} of an ngspice ASCII raw file."""
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise MeasureError(f"no noise parts file: {e}") from e
    try:
        n = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        i0 = lines.index("Variables:")
        names = [lines[i0 + 1 + k].split()[1] for k in range(n)]
        iv = lines.index("Values:")
        toks = " ".join(lines[iv + 1:]).split()
        vals = [float(x) for x in toks[1:1 + n]]
    except (StopIteration, ValueError, IndexError) as e:
        raise MeasureError(f"unreadable raw file {path}") from e
    if len(vals) != n:
        raise MeasureError(f"raw file {path} holds {len(vals)} of {n} values")
    return dict(zip(names, vals))


def noise_parts(vectors):
    """{part: rms} from the integrated noise vectors onoise_total and onoise_total<gen>; only
    leaf generators (a name that no other name extends) count."""
    tot_key = "v(onoise_total)"
    if tot_key not in vectors:
        raise MeasureError("no onoise_total in the noise parts")
    total = vectors[tot_key]
    gens = {}
    for k, v in vectors.items():
        m = re.fullmatch(r"v\(onoise_total([._].+)\)", k)
        if m:
            gens[m.group(1)] = v
    if not gens:
        raise MeasureError("no per-generator noise in the noise parts")
    names = sorted(gens)

    def has_child(a):
        for sep in (".", "_"):
            i = bisect.bisect_left(names, a + sep)
            if i < len(names) and names[i].startswith(a + sep):
                return True
        return False
    leaves = [a for a in names if not has_child(a)]
    power = {p: 0.0 for p, _ in PARTS}
    for g in leaves:
        if gens[g] < 0:
            raise MeasureError(f"negative noise for {g}")
        part = next(p for p, test in PARTS if test(g))
        power[part] += gens[g] ** 2
    total_p = sum(power.values())
    if total <= 0 or abs(total_p / total ** 2 - 1) > 0.01:
        raise MeasureError(f"the parts add to {total_p:.4g} V^2, ngspice's total is {total ** 2:.4g}")
    for p in NEEDED:
        if power[p] <= 0:
            raise MeasureError(f"no generator in part {p}")
    return {p: (v / total ** 2) ** 0.5 for p, v in power.items()}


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
    enc = enc_electrons(v_rms, rise, q)
    out = {"vnoise_uv": v_rms * 1e6, "cal_tpeak_ns": tpk,
           "cal_gain_mv_per_fc": rise / q * 1e3, "enc_e": enc}
    ramp_name = os.path.join(folder, f"noise_ramp_q{tran_name[0][len('noise_cal_q'):]}")
    _, rise_ramp = peaking(read_wrdata(ramp_name))
    out["cal_gain_ramp_mv_per_fc"] = rise_ramp / q * 1e3
    out["enc_ramp_e"] = enc_electrons(v_rms, rise_ramp, q)
    shares = noise_parts(read_ascii_raw(os.path.join(folder, "noise_parts.raw")))
    out.update({p: enc * f for p, f in shares.items()})
    return out


def main(argv):
    return post_main(argv, "noise", lambda folder, vdd: run(folder))

if __name__ == "__main__":
    sys.exit(main(sys.argv))
