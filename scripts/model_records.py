"""Records on the real-number model, too long for CI: linearity, walk, threshold over the trim
codes, event-rate cases. Each case is one run of model/tb_event.sv (Icarus) with the parameter
file given; two runs at a time.

Usage: python3 scripts/model_records.py PARAMS OUT.md   (make model-records)

- linearity: 1 to 100 fC in 1 fC steps, fast charge, at 1 us (1 nA leakage) and 0.5 us (0 nA),
  VTH 0.706 V (1 fC over VBLR), TRIM 8, TAU the parameter file's code: events found, held
  amplitude's gain and INL (measure.inl.inl_percent, % of the line's span over 100 fC) over the
  found events from 2 fC up.
- walk: 5 to 100 fC in 1 fC steps, 500 ns charge ramp, 1 us: pf's time after the charge, its
  spread (largest less smallest).
- threshold: VTH 0.712 V (2 fC at 6 mV/fC over VBLR); for each TRIM code the firing charge (disc
  high after the charge) bisected to 0.02 fC between 0 and 8 fC, 1 us.
- event rate at 1 us: a second 50 fC charge 0.5 to 4 us after a first (pile-up); STOP 0.3 and
  0.6 us after a 50 fC charge (before its peak); RST (0.3 us) released at the peak of a 100 fC
  pulse, then 20 fC 2.2 us later.
A case that stops with an error is listed as such, not dropped.
"""
import concurrent.futures
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import MeasureError  # noqa: E402
from measure.inl import inl_percent  # noqa: E402
from measure.model import read_params  # noqa: E402

VVP = os.path.join(ROOT, "build", "model", "tb_event.vvp")
JOBS = 2


def compile_model():
    os.makedirs(os.path.dirname(VVP), exist_ok=True)
    src = [os.path.join(ROOT, p) for p in
           ("model/kazan_anode.sv", "rtl/sequencer.sv", "model/tb_event.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", VVP] + src, check=True)


def run(params, **args):
    """One model run: {name: value} of its `name = number` lines, or {'error': text}."""
    cmd = ["vvp", "-n", VVP, f"+kazan_params={params}", "+probe"]
    cmd += [f"+{k}={v}" for k, v in args.items()]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=600)
    text = p.stdout + p.stderr
    if p.returncode != 0 or "FATAL" in text:
        fatal = [ln for ln in text.splitlines() if "FATAL" in ln]
        return {"error": (fatal or text.strip().splitlines() or [f"exit {p.returncode}"])[0]}
    out = {}
    for ln in p.stdout.splitlines():
        m = re.match(r"(\w+) = (\S+)$", ln.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def run_all(params, cases):
    """cases: list of (key, args); two at a time. {key: result}."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futs = {key: pool.submit(run, params, **args) for key, args in cases}
        return {key: f.result() for key, f in futs.items()}


def linearity(params, code):
    rows = []
    for tp, leak in ((1, 1e-9), (0, 0.0)):
        qs = list(range(1, 101))
        res = run_all(params, [(q, dict(q_fc=q, tp=tp, tau=code, leak_a=leak)) for q in qs])
        errors = [q for q in qs if "error" in res[q]]
        lost = [q for q in qs if "error" not in res[q] and res[q].get("model_found") != 1]
        found = [q for q in qs if q >= 2 and "error" not in res[q]
                 and res[q].get("model_found") == 1]
        try:
            inl, gain = inl_percent(found, [res[q]["model_held_v"] for q in found])
            fig = f"gain {gain * 1e3:.4f} mV/fC, INL {inl:.2g} % FS"
        except MeasureError as e:
            fig = f"no fit: {e}"
        rows.append((f"{'1' if tp else '0.5'} us", len(qs) - len(lost) - len(errors), lost,
                     errors, fig))
    return rows


def walk(params, code):
    qs = list(range(5, 101))
    res = run_all(params, [(q, dict(q_fc=q, tp=1, tau=code, ramp_ns=500)) for q in qs])
    times = {q: res[q]["model_t_pf_ns"] for q in qs
             if "error" not in res[q] and res[q].get("model_found") == 1}
    lost = [q for q in qs if q not in times]
    return times, lost


def threshold(params, code):
    out = {}

    def fires(trim, q):
        r = run(params, q_fc=q, tp=1, tau=code, trim=trim, vth=0.712, end_ns=4600,
                stop_ns=4500)
        if "error" in r:
            raise MeasureError(r["error"])
        return r.get("model_disc") == 1

    def bisect(trim):
        lo, hi = 0.0, 8.0
        if fires(trim, lo):
            return "fires with no charge"
        if not fires(trim, hi):
            return "does not fire at 8 fC"
        while hi - lo > 0.02:
            mid = 0.5 * (lo + hi)
            if fires(trim, mid):
                hi = mid
            else:
                lo = mid
        return 0.5 * (lo + hi)

    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futs = {c: pool.submit(bisect, c) for c in range(16)}
        for c, f in futs.items():
            try:
                out[c] = f.result()
            except MeasureError as e:
                out[c] = f"error: {e}"
    return out


def event_rate(params, code):
    base = dict(tp=1, tau=code, end_ns=10000, stop_ns=9000)
    cases = [("single 50 fC", dict(base, q_fc=50))]
    for dt in (500, 1000, 1500, 2000, 3000, 4000):
        cases.append((f"50 fC, then 50 fC {dt / 1000:g} us later",
                      dict(base, q_fc=50, q2_fc=50, t_q2_ns=3000 + dt)))
    for ds in (300, 600):
        cases.append((f"50 fC, STOP {ds / 1000:g} us after it",
                      dict(base, q_fc=50, stop_ns=3000 + ds)))
    single = run(params, **dict(base, q_fc=100))
    t_peak = single.get("model_t_peak_ns", 1000.0)
    t_rel = 3000 + round(t_peak)
    cases.append((f"100 fC, RST 0.3 us released at its peak ({t_peak:.0f} ns), then 20 fC "
                   "2.2 us later",
                   dict(base, q_fc=100, rst2_ns=t_rel - 300, rst2_len_ns=300, q2_fc=20,
                        t_q2_ns=t_rel + 2200)))
    return run_all(params, cases), cases


def fmt_list(xs):
    return ", ".join(str(x) for x in xs) if xs else "none"


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    params, out_md = os.path.abspath(argv[1]), argv[2]
    try:
        values = read_params(params)
    except MeasureError as e:
        print(f"model_records: {e}", file=sys.stderr)
        return 1
    code = int(values["fe_tau_code"])
    with open(params) as f:
        head = [ln.rstrip("\n")[2:] for ln in f if ln.startswith("# ")]
    compile_model()
    t0 = time.time()
    lin = linearity(params, code)
    wk, wk_lost = walk(params, code)
    thr = threshold(params, code)
    ev, ev_cases = event_rate(params, code)
    elapsed = time.time() - t0
    rel = os.path.relpath(params, ROOT)
    L = ["# Records on the real-number model", "",
         f"Generated by `scripts/model_records.py` (`make model-records MODEL_PARAMS={rel}`) from "
         f"the parameter file `{rel}`, whose header reads:", ""]
    L += [f"> {h}" for h in head]
    L += ["", f"TAU code {code} (the file's); the model is `model/kazan_anode.sv` with "
          f"`model/tb_event.sv` in Icarus, {JOBS} runs at a time, {elapsed / 60:.1f} minutes of "
          "wall time. These are the model's figures, not the transistors': the model's "
          "agreement with the transistors is checked at 50 fC only (row model_agree).", "",
          "## Linearity, 1 to 100 fC in 1 fC steps, fast charge", "",
          "VTH 0.706 V (1 fC over VBLR), TRIM 8; 1 nA leakage at 1 us, none at 0.5 us. The fit "
          "takes the found events from 2 fC up.", "",
          "| speed | found of 100 | not found (fC) | stopped with an error (fC) | fit |",
          "|---|---:|---|---|---|"]
    for sp, n, lost, err, fig in lin:
        L.append(f"| {sp} | {n} | {fmt_list(lost)} | {fmt_list(err)} | {fig} |")
    L += ["", "## Walk, 5 to 100 fC in 1 fC steps, 500 ns charge ramp, 1 us", ""]
    if wk:
        ts = list(wk.values())
        qmin = min(wk, key=wk.get)
        qmax = max(wk, key=wk.get)
        L.append(f"pf after the charge: {min(ts):.1f} ns (at {qmin} fC) to {max(ts):.1f} ns (at "
                 f"{qmax} fC), walk {max(ts) - min(ts):.1f} ns over {len(ts)} events; not found: "
                 f"{fmt_list(wk_lost)}. The model's pf lag is the peak detector's at 50 fC "
                 "for every charge (the transistors' loop is slower on small pulses), so this "
                 "walk comes from the model's pf_raw alone, which leads a small pulse's peak by "
                 "I_PF / Ch over its curvature; the row walk (at most 20 ns) reads the "
                 "transistors.")
        L += ["", "| fC | " + " | ".join(str(q) for q in (5, 10, 20, 50, 100) if q in wk) + " |",
              "|---|" + "---:|" * len([q for q in (5, 10, 20, 50, 100) if q in wk]),
              "| pf (ns) | " + " | ".join(f"{wk[q]:.1f}" for q in (5, 10, 20, 50, 100) if q in wk)
              + " |"]
    else:
        L.append(f"No event found; not found: {fmt_list(wk_lost)}.")
    L += ["", "## Threshold over every TRIM code", "",
          "VTH 0.712 V (2 fC over VBLR at 6 mV/fC), fast charge, 1 us; the firing charge (disc "
          "high after the charge) bisected to 0.02 fC. The model's trim step and offset are the "
          "parameter file's (design values: the model bench does not measure the "
          "discriminator).", "", "| TRIM | firing charge (fC) |", "|---:|---:|"]
    for c in range(16):
        v = thr[c]
        L.append(f"| {c} | {v:.2f} |" if isinstance(v, float) else f"| {c} | {v} |")
    L += ["", "## Event rate, 1 us", "",
          "Charge at 3 us after RST falls at 1 us; STOP at 9 us unless the case says. Held: "
          "PK_OUT 2 us after FLAG's first rise less PK_OUT at the first charge. disc: high at "
          "some time after the first charge.", "",
          "| case | disc | armed | found | held (mV) | pf after the first charge (ns) | FLAG "
          "rises | FLAG, VALID at the end |", "|---|---:|---:|---:|---:|---:|---:|---|"]
    for name, _ in ev_cases:
        r = ev[name]
        if "error" in r:
            L.append(f"| {name} | stopped: {r['error']} | | | | | | |")
            continue
        held = f"{r['model_held_v'] * 1e3:.2f}" if "model_held_v" in r else "-"
        tpf = f"{r['model_t_pf_ns']:.1f}" if "model_t_pf_ns" in r else "-"
        L.append(f"| {name} | {r['model_disc']:.0f} | {r['model_armed']:.0f} | "
                 f"{r['model_found']:.0f} | {held} | {tpf} | {r['model_flag_rises']:.0f} | "
                 f"{r['model_flag']:.0f}, {r['model_valid']:.0f} |")
    with open(out_md, "w") as f:
        f.write("\n".join(L) + "\n")
    print(f"model_records: wrote {out_md}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
