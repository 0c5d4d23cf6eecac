"""Datasheet curves from the run folders of one whole signoff run.

Usage: python scripts/datasheet_plots.py SPEC_DIR OUT_DIR
  SPEC_DIR  the run's spec folder (build/signoff/kazan_anode/spec of a whole run, or the --out
            folder's spec of `signoff sim`), holding BENCH/CORNER/ run folders
  OUT_DIR   where the PNGs go (doc/)

Writes, from the records and figures that the benches left (nothing is simulated here):
  ds_pulse.png      vsh's rise after a 10 fC fast charge at both speeds, at each corner's TAU code
  ds_inl.png        held amplitude's residual from its line against charge, fast and ramp
  ds_enc.png        ENC at each corner and the share of each part (in quadrature)
  ds_walk.png       event time against charge, 500 ns ramp and fast charge, 1 us
  ds_threshold.png  threshold of each mismatch sample before trim and after
A figure whose records are missing stops the script with an error.
"""
import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import MeasureError  # noqa: E402
from measure.event import charge_from_name, charge_time  # noqa: E402
from measure.inl import FULL_SCALE_FC, held_amplitude  # noqa: E402
from measure.wave import column, read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
VDD = {"tt": 1.8, "ss_cold": 1.7, "ss_hot": 1.7, "ff_cold": 1.9, "ff_hot": 1.9}
ENC_PARTS = [("m1", "input device"), ("reset", "reset"), ("fold", "fold and load"),
             ("shaper", "shaper"), ("blh", "baseline holder"), ("bias", "bias"),
             ("leak", "leakage"), ("bench", "bench sources")]


def figures(path):
    """{name: value} of the `name = number` lines of a post.log or a command bench's log."""
    if not os.path.exists(path):
        raise MeasureError(f"no figures file {path}")
    out = {}
    for line in open(path):
        m = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def corner_dirs(spec, bench):
    got = [c for c in CORNERS if os.path.isdir(os.path.join(spec, bench, c))]
    if not got:
        raise MeasureError(f"no run folder of bench {bench} under {spec}")
    return got


def pulse(spec, ax_pair):
    for c in corner_dirs(spec, "shape"):
        d = os.path.join(spec, "shape", c)
        code = int(figures(os.path.join(d, "post.log"))["tau_code"])
        for tp, ax in ((1, ax_pair[0]), (0, ax_pair[1])):
            w = read_wrdata(os.path.join(d, f"shape_tp{tp}_c{code}_q10.txt"))
            t, v = column(w, "time"), column(w, "vsh")
            tq = charge_time(w)
            base = float(np.mean(v[(t > tq - 200e-9) & (t < tq)]))
            ax.plot((t - tq) * 1e6, (v - base) * 1e3, label=f"{c} (TAU {code})")
    for ax, name in zip(ax_pair, ("1 us setting", "0.5 us setting")):
        ax.set_title(f"vsh, 10 fC fast charge, {name}")
        ax.set_xlabel("time after the charge (us)")
        ax.set_ylabel("vsh - baseline (mV)")
        ax.set_xlim(-0.2, 2.3)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)


def inl_residuals(folder, vdd, shape):
    pts = []
    for path in sorted(glob.glob(os.path.join(folder, f"inl_{shape}_q*.txt"))):
        name = os.path.splitext(os.path.basename(path))[0]
        pts.append((charge_from_name(name), held_amplitude(read_wrdata(path), vdd)))
    if len(pts) < 3:
        raise MeasureError(f"fewer than three {shape} records in {folder}")
    q, a = (np.array(x) for x in zip(*sorted(pts)))
    gain, offset = np.polyfit(q, a, 1)
    return q, (a - (gain * q + offset)) / (gain * FULL_SCALE_FC) * 100.0


def inl(spec, ax_pair):
    for c in corner_dirs(spec, "inl"):
        d = os.path.join(spec, "inl", c)
        for shape, ax in (("fast", ax_pair[0]), ("ramp", ax_pair[1])):
            q, r = inl_residuals(d, VDD[c], shape)
            ax.plot(q, r, marker="o", ms=3, label=c)
    for ax, name in zip(ax_pair, ("fast charge", "500 ns ramp")):
        ax.set_title(f"Held-peak INL, 1 us, {name}")
        ax.set_xlabel("charge (fC)")
        ax.set_ylabel("residual (% FS)")
        ax.axhline(1.0, color="k", lw=0.8, ls="--")
        ax.axhline(-1.0, color="k", lw=0.8, ls="--")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)


def enc(spec, ax):
    cs = corner_dirs(spec, "noise")
    x = np.arange(len(cs))
    width = 0.8 / (len(ENC_PARTS) + 1)
    for i, (key, label) in enumerate([("", "total")] + ENC_PARTS):
        vals = []
        for c in cs:
            f = figures(os.path.join(spec, "noise", c, "post.log"))
            name = "enc_e" if not key else f"enc_{key}_e"
            if name not in f:
                raise MeasureError(f"noise {c}: no figure {name}")
            vals.append(f[name])
        ax.bar(x + i * width, vals, width, label=label)
    ax.set_xticks(x + 0.4 - width / 2, cs)
    ax.axhline(400, color="k", lw=0.8, ls="--")
    ax.set_ylabel("ENC (e rms)")
    ax.set_title("ENC at 3 pF, 1 nA, 1 us (.noise estimate) and its parts")
    ax.legend(fontsize=7, ncol=3)
    ax.grid(axis="y", alpha=0.3)


def walk(spec, ax_pair):
    for c in corner_dirs(spec, "walk"):
        f = figures(os.path.join(spec, "walk", c, "post.log"))
        for shape, ax in (("ramp", ax_pair[0]), ("fast", ax_pair[1])):
            pts = sorted((float(m.group(1)), v) for k, v in f.items()
                         if (m := re.match(rf"t_event_{shape}_q([\d.]+)_ns$", k)))
            if len(pts) < 2:
                raise MeasureError(f"walk {c}: fewer than two {shape} event times")
            q, t = zip(*pts)
            ax.plot(q, np.array(t) - np.mean(t), marker="o", ms=3, label=c)
    for ax, name in zip(ax_pair, ("500 ns ramp (the row)", "fast charge")):
        ax.set_title(f"Event time less its mean, 1 us, {name}")
        ax.set_xscale("log")
        ax.set_xlabel("charge (fC)")
        ax.set_ylabel("ns")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)


def threshold(spec, ax):
    runs = sorted(glob.glob(os.path.join(spec, "threshold", "tt_sample_*", "command.log")))
    raw, trimmed = [], []
    for path in runs:
        f = figures(path)
        if "thr_raw_fc" not in f or "thr_fc" not in f:
            raise MeasureError(f"{path}: no thr_raw_fc or thr_fc")
        raw.append(f["thr_raw_fc"])
        trimmed.append(f["thr_fc"])
    if len(raw) < 2:
        raise MeasureError(f"fewer than two threshold samples under {spec}/threshold")
    bins = np.arange(0.0, 4.01, 0.1)
    ax.hist(raw, bins, alpha=0.6, label=f"before trim (code 8), sigma {np.std(raw, ddof=1):.2f} fC")
    ax.hist(trimmed, bins, alpha=0.6,
            label=f"after trim, sigma {np.std(trimmed, ddof=1):.2f} fC")
    ax.axvline(1.5, color="k", lw=0.8, ls="--")
    ax.axvline(2.5, color="k", lw=0.8, ls="--")
    ax.set_xlabel("firing charge (fC)")
    ax.set_ylabel("samples")
    ax.set_title(f"Threshold at 2 fC, {len(raw)} fixed-seed mismatch samples, tt")
    ax.legend(fontsize=7)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    spec, out = argv[1], argv[2]
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    jobs = [("ds_pulse.png", (1, 2), pulse), ("ds_inl.png", (1, 2), inl),
            ("ds_enc.png", (1, 1), enc), ("ds_walk.png", (1, 2), walk),
            ("ds_threshold.png", (1, 1), threshold)]
    try:
        for name, (rows, cols), draw in jobs:
            fig, axes = plt.subplots(rows, cols, figsize=(4.2 * cols + 1.4, 3.4), dpi=90)
            draw(spec, axes if cols > 1 else axes)
            fig.tight_layout()
            fig.savefig(os.path.join(out, name))
            plt.close(fig)
            print(f"wrote {os.path.join(out, name)}")
    except MeasureError as e:
        print(f"datasheet_plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
