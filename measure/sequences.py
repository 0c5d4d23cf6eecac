"""Sequence bench: the channel across RST.

rearm records (seq_rearm_d*.txt): a 100 fC peak is held, RST pulses for 0.3 us, and a 5 fC
event follows. The channel is stuck when, at the end of the record, the sequencer is armed (trk
low) and FLAG is low: it would wait for a pf edge that cannot come. An event is lost when FLAG
does not rise after the second charge (allowed: the channel stays tracking and takes the next
event). reset records (seq_reset_w*.txt): after a full TAC ramp, RST resets the TAC; VBLR's
largest move from its level just before RST (mV), and the disc rising edges and FLAG rises
after RST are counted. dr1 record (seq_dr1.txt): as a rearm record with a 2 fC second charge; it
is lost when FLAG does not rise after it. dr3 record (seq_dr3.txt): RST falls at the peak of a
first charge, then a second and a third (larger) charge follow before RST rises again. FLAG rises
between RST's fall and the second charge are false; the second charge is lost when FLAG does not
rise between it and the third; PK_OUT's move from just before the third charge to just before RST
rises is the overwrite (mV, either sign).
Usage (post script): python3 -m measure.sequences [DIR]
"""
import glob
import os
import sys

import numpy as np

from . import MeasureError, post_main
from .wave import column, crossings, read_wrdata, value_at, window


def charge_starts(t, iq):
    a = np.abs(iq)
    top = float(np.max(a))
    if top <= 0:
        raise MeasureError("no charge current in the record")
    on = a > 1e-3 * top          # the second charge may be 20 times smaller than the first
    starts = [float(t[i]) for i in range(1, len(t)) if on[i] and not on[i - 1]]
    if on[0]:
        starts.insert(0, float(t[0]))
    return starts


def judge_rearm(w, vdd):
    t = column(w, "time")
    starts = charge_starts(t, column(w, "iq"))
    if len(starts) < 2:
        raise MeasureError(f"{len(starts)} charges in a rearm record, expected 2")
    t2, half, t_end = starts[1], 0.5 * vdd, t[-1]
    flagged = bool(crossings(t, column(w, "flag"), half, "rise", start=t2))
    stuck = value_at(t, column(w, "trk"), t_end) < half and \
        value_at(t, column(w, "flag"), t_end) < half
    return stuck, not flagged


def judge_reset(w, vdd):
    t = column(w, "time")
    half = 0.5 * vdd
    rst = column(w, "rst")
    rises = crossings(t, rst, half, "rise", start=t[0] + 1e-6)
    if not rises:
        raise MeasureError("no RST pulse after the event")
    t_rst = rises[0]
    vblr = column(w, "vblr")
    ref = value_at(t, vblr, t_rst - 10e-9)
    _, seg = window(t, vblr, t_rst, t[-1])
    kick = float(np.max(np.abs(seg - ref)))
    false_edges = len(crossings(t, column(w, "disc"), half, "rise", start=t_rst))
    false_edges += len(crossings(t, column(w, "flag"), half, "rise", start=t_rst))
    return kick, false_edges


def judge_dr3(w, vdd):
    t = column(w, "time")
    half = 0.5 * vdd
    starts = charge_starts(t, column(w, "iq"))
    if len(starts) != 3:
        raise MeasureError(f"{len(starts)} charges in the dr3 record, expected 3")
    rst = column(w, "rst")
    falls = crossings(t, rst, half, "fall")
    if not falls or falls[0] < starts[0] or falls[0] > starts[1]:
        raise MeasureError("RST does not fall between the first and second charges")
    rises = crossings(t, rst, half, "rise", start=starts[2])
    if not rises:
        raise MeasureError("RST does not rise after the third charge")
    flag = column(w, "flag")
    false_flags = len(crossings(t, flag, half, "rise", start=falls[0], end=starts[1]))
    lost = not crossings(t, flag, half, "rise", start=starts[1], end=starts[2])
    pk = column(w, "pk")
    move = value_at(t, pk, rises[0] - 10e-9) - value_at(t, pk, starts[2] - 10e-9)
    return false_flags, lost, abs(move)


def run(folder, vdd):
    rearm = sorted(glob.glob(os.path.join(folder, "seq_rearm_d*.txt")))
    reset = sorted(glob.glob(os.path.join(folder, "seq_reset_w*.txt")))
    if len(rearm) != 3 or len(reset) != 2:
        raise MeasureError(f"{len(rearm)} rearm and {len(reset)} reset records, expected 3 and 2")
    for name in ("seq_dr1.txt", "seq_dr3.txt"):
        if not os.path.exists(os.path.join(folder, name)):
            raise MeasureError(f"no {name} record")
    out = {"rearm_stuck": 0, "rearm_lost": 0, "vblr_kick_mv": 0.0, "false_events": 0}
    for p in rearm:
        stuck, lost = judge_rearm(read_wrdata(p), vdd)
        out["rearm_stuck"] += stuck
        out["rearm_lost"] += lost
    for p in reset:
        kick, false_edges = judge_reset(read_wrdata(p), vdd)
        out["vblr_kick_mv"] = max(out["vblr_kick_mv"], kick * 1e3)
        out["false_events"] += false_edges
    stuck, lost = judge_rearm(read_wrdata(os.path.join(folder, "seq_dr1.txt")), vdd)
    out["dr1_lost"] = int(stuck or lost)
    false_flags, lost, move = judge_dr3(read_wrdata(os.path.join(folder, "seq_dr3.txt")), vdd)
    out["dr3_false_flags"] = false_flags
    out["dr3_lost"] = int(lost)
    out["dr3_overwrite_mv"] = move * 1e3
    return out


def main(argv):
    return post_main(argv, "sequences", run)

if __name__ == "__main__":
    sys.exit(main(sys.argv))
