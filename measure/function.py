"""Function bench: judge each event of the whole channel and count those handled in full.

An event counts when, from the waveforms of its own transient:
  1. the sequencer armed (trk fell) after the charge arrived, on a rising disc edge (5 ns before
     its half-supply crossing to 20 ns after), and stayed armed until RST (the armed flip-flop
     changes state on its clock or on RST only);
  2. the first rising pf after arming came within 150 ns of the shaper output's maximum, and FLAG
     rose with it (not before it), once, and stayed high until RST;
  3. PK_OUT (read on the readout bus 2 us after pf) rose from its own level before the charge by
     vsh's rise, within the smaller of 5% of full scale and 25% of that event's amplitude;
  4. TAC_OUT rose while the TAC ran, held after STOP, and VALID rose at STOP;
  5. after the next RST, PK_OUT and TAC_OUT came back to their levels before the event and FLAG
     and VALID fell.
Usage (post script of the function bench): python3 -m measure.function [DIR]
"""
import glob
import os
import sys

import numpy as np

from . import MeasureError
from .wave import column, crossings, first_crossing, peak, read_wrdata, value_at, window

FULL_SCALE_V = 0.60       # 100 fC at 6 mV/fC
PF_WINDOW_S = 150e-9      # pf within this of vsh's maximum
READ_AFTER_PF_S = 2e-6    # PK_OUT read 2 us after pf
RETURN_TOL_V = 5e-3       # PK_OUT and TAC_OUT back within this after RST
HOLD_TOL_V = 3e-3         # TAC_OUT may move this much over its hold check
# A flip-flop's output changes near its clock's rising edge, both read at half supply: up to
# ARM_AFTER_DISC_S or FLAG_AFTER_PF_S later (clock to output, and trk's inverter), or up to
# EDGE_BEFORE_S earlier (a cell switches below half supply on an edge of a few ns, and the
# record's step is 2 ns).
EDGE_BEFORE_S = 5e-9
ARM_AFTER_DISC_S = 20e-9  # trk falls this soon after disc's rising edge
FLAG_AFTER_PF_S = 50e-9   # FLAG rises this soon after pf's rising edge
TAC_MIN_RISE_V = 0.05     # TAC_OUT must rise at least this much while running


def amplitude_tolerance(amp):
    return min(0.05 * FULL_SCALE_V, 0.25 * abs(amp))


def judge(w, vdd):
    """Return (ok, notes, figures) for one event's waveform table."""
    t = column(w, "time")
    half = 0.5 * vdd
    notes = []
    figs = {}
    iq = column(w, "iq")
    big = np.abs(iq) > 0.05 * np.max(np.abs(iq)) if np.max(np.abs(iq)) > 0 else None
    if big is None or not np.any(big):
        raise MeasureError("no charge current in the record")
    t_q = float(t[np.argmax(big)])
    rst, stop = column(w, "rst"), column(w, "stop")
    t_stop = first_crossing(t, stop, half, "rise", start=t_q)
    t_rst = first_crossing(t, rst, half, "rise", start=t_q)
    if t_rst <= t_stop:
        raise MeasureError("the event's RST comes before its STOP")
    vsh = column(w, "vsh")
    _, v_base = window(t, vsh, t_q - 200e-9, t_q)
    base = float(np.mean(v_base))
    t_max, v_max = peak(t, vsh, t_q, t_stop)
    amp = v_max - base
    figs["amp_mv"] = amp * 1e3
    ok = True

    trk = column(w, "trk")
    arm = crossings(t, trk, half, "fall", start=t_q, end=t_stop)
    if not arm:
        why = "not armed (trk never fell)"
        if "disc" in w:
            edges = crossings(t, column(w, "disc"), half, "rise", start=t_q, end=t_stop)
            if not edges:
                why += "; disc did not fire"
            else:
                pf_then = value_at(t, column(w, "pf"), edges[0]) > half
                why += f"; disc fired at {1e9 * (edges[0] - t_q):.0f} ns" + \
                    (" with pf high" if pf_then else "")
        return False, [why], figs
    t_arm = arm[0]
    disc_rises = crossings(t, column(w, "disc"), half, "rise", start=t_q,
                           end=t_arm + EDGE_BEFORE_S)
    if not disc_rises or not -EDGE_BEFORE_S <= t_arm - disc_rises[-1] <= ARM_AFTER_DISC_S:
        ok = False
        notes.append("armed away from a rising disc edge"
                     + (f" (last one {1e9 * (t_arm - disc_rises[-1]):.0f} ns before)"
                        if disc_rises else ""))
    if crossings(t, trk, half, "rise", start=t_arm, end=t_rst):
        ok = False
        notes.append("trk rose again before RST (the armed flip-flop cleared)")
    pf_rises = crossings(t, column(w, "pf"), half, "rise", start=t_arm, end=t_stop)
    if not pf_rises:
        return False, ["no pf after arming"], figs
    t_pf = pf_rises[0]
    figs["t_pf_minus_peak_ns"] = (t_pf - t_max) * 1e9
    if abs(t_pf - t_max) > PF_WINDOW_S:
        ok = False
        notes.append(f"pf {1e9 * (t_pf - t_max):.0f} ns from vsh's maximum")
    flag = column(w, "flag")
    flag_rises = crossings(t, flag, half, "rise", start=t_q, end=t_rst)
    if not flag_rises or not -EDGE_BEFORE_S <= flag_rises[0] - t_pf <= FLAG_AFTER_PF_S:
        ok = False
        notes.append("FLAG did not rise with pf" + (
            f" (rose {1e9 * (flag_rises[0] - t_pf):.0f} ns from it)" if flag_rises else ""))
    elif len(flag_rises) > 1 or crossings(t, flag, half, "fall", start=flag_rises[0], end=t_rst):
        ok = False
        notes.append("FLAG fell or rose again before RST")

    pk = column(w, "pk")
    pk0 = value_at(t, pk, t_q)
    pk_held = value_at(t, pk, t_pf + READ_AFTER_PF_S)
    err = (pk_held - pk0) - amp
    figs["held_err_mv"] = err * 1e3
    if abs(err) > amplitude_tolerance(amp):
        ok = False
        notes.append(f"held rise {1e3 * (pk_held - pk0):.2f} mV against vsh's {1e3 * amp:.2f} mV")

    tac = column(w, "tac")
    tac0 = value_at(t, tac, t_pf)
    tac_stop = value_at(t, tac, t_stop)
    hold_a = value_at(t, tac, t_stop + 0.2e-6)
    hold_b = value_at(t, tac, min(t_rst - 0.05e-6, t_stop + 1.0e-6))
    figs["tac_rise_mv"] = (tac_stop - tac0) * 1e3
    if tac_stop - tac0 < TAC_MIN_RISE_V:
        ok = False
        notes.append(f"TAC_OUT rose {1e3 * (tac_stop - tac0):.1f} mV while running")
    if abs(hold_b - hold_a) > HOLD_TOL_V:
        ok = False
        notes.append(f"TAC_OUT moved {1e3 * (hold_b - hold_a):.1f} mV after STOP")
    valid = column(w, "valid")
    if not crossings(t, valid, half, "rise", start=t_stop, end=t_stop + 100e-9):
        ok = False
        notes.append("VALID did not rise at STOP")

    t_end = t[-1]
    if t_end - t_rst < 1e-6:
        raise MeasureError("the record ends less than 1 us after RST")
    pk_end, tac_end = value_at(t, pk, t_end), value_at(t, tac, t_end)
    tac_before = value_at(t, tac, t_q)
    if abs(pk_end - pk0) > RETURN_TOL_V:
        ok = False
        notes.append(f"PK_OUT {1e3 * (pk_end - pk0):.1f} mV from its level after RST")
    if abs(tac_end - tac_before) > RETURN_TOL_V:
        ok = False
        notes.append(f"TAC_OUT {1e3 * (tac_end - tac_before):.1f} mV from its level after RST")
    if value_at(t, flag, t_end) > half or value_at(t, valid, t_end) > half:
        ok = False
        notes.append("FLAG or VALID still high after RST")
    return ok, notes, figs


def run(folder, vdd, pattern="fn_*.txt", expected=12):
    files = sorted(glob.glob(os.path.join(folder, pattern)))
    if len(files) != expected:
        raise MeasureError(f"{len(files)} event records in {folder}, expected {expected}")
    count = 0
    lines = []
    for path in files:
        name = os.path.splitext(os.path.basename(path))[0]
        try:
            ok, notes, figs = judge(read_wrdata(path), vdd)
        except MeasureError as e:
            ok, notes, figs = False, [f"not judged: {e}"], {}
        count += ok
        detail = ", ".join(f"{k} {v:.4g}" for k, v in figs.items())
        lines.append(f"event {name}: {'handled' if ok else 'MISSED'}; {detail}"
                     + (f"; {'; '.join(notes)}" if notes else ""))
    return count, lines


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        count, lines = run(folder, vdd)
    except MeasureError as e:
        print(f"function: {e}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"events = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
