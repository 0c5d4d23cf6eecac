import numpy as np
import pytest

from measure import MeasureError
from measure.sequences import judge_dr3, judge_rearm, judge_reset, run
from helpers import write_table

VDD = 1.8


def rearm_record(stuck=False, lost=False):
    t = np.arange(0, 12e-6, 2e-9)
    iq = np.where(((t > 2.1e-6) & (t < 2.11e-6)) | ((t > 8.3e-6) & (t < 8.31e-6)), 1e-5, 0.0)
    trk = np.where(t > 8.4e-6, 0.0, VDD) if (stuck or not lost) else np.full_like(t, VDD)
    flag = np.where((t > 9.3e-6) & (not lost) & (not stuck), VDD, 0.0)
    return {"time": t, "trk": trk, "flag": flag, "iq": iq}


def reset_record(kick=0.0, edge=False):
    t = np.arange(0, 9e-6, 2e-9)
    rst = np.where(((t > 6e-6) & (t < 6.02e-6)) | (t < 0.1e-6), VDD, 0.0)
    vblr = 0.7 + kick * ((t > 6e-6) & (t < 6.1e-6))
    disc = np.where(edge & (t > 7e-6) & (t < 7.2e-6), VDD, 0.0)
    return {"time": t, "rst": rst, "vblr": vblr, "disc": disc, "flag": np.zeros_like(t)}


def dr3_record(false_flag=False, lost=False, move=0.0):
    """RST falls at 2.1 us; charges at 1.1, 5.0 and 7.0 us (the bench: 1.1, 4.3, 6.0); FLAG rises 1.1 us after the second
    charge; PK_OUT holds 0.82 V and moves by `move` after the third charge; RST rises at 10 us."""
    t = np.arange(0, 10.1e-6, 2e-9)
    iq = np.where(((t > 1.1e-6) & (t < 1.11e-6)) | ((t > 5.0e-6) & (t < 5.01e-6)), 2e-5, 0.0)
    iq = iq + np.where((t > 7.0e-6) & (t < 7.5e-6), 2e-7, 0.0)
    rst = np.where((t < 2.1e-6) | (t > 10.0e-6), VDD, 0.0)
    flag = np.where((t > 6.1e-6) & (not lost), VDD, 0.0)
    if false_flag:
        flag = np.where((t > 2.5e-6) & (t < 2.7e-6), VDD, flag)
    pk = 0.82 + move * (t > 7.2e-6)
    return {"time": t, "iq": iq, "rst": rst, "flag": flag, "pk": pk}


def test_dr3_cases():
    assert judge_dr3(dr3_record(), VDD) == (0, False, pytest.approx(0.0))
    assert judge_dr3(dr3_record(false_flag=True), VDD)[0] == 1
    assert judge_dr3(dr3_record(lost=True), VDD)[1] is True
    up = judge_dr3(dr3_record(move=5e-3), VDD)[2]
    down = judge_dr3(dr3_record(move=-2e-3), VDD)[2]
    assert up == pytest.approx(5e-3, abs=1e-6) and down == pytest.approx(2e-3, abs=1e-6)


def test_dr3_refuses_a_record_without_its_charges_or_rst():
    w = dr3_record()
    w["iq"] = np.where(w["time"] < 7.0e-6, w["iq"], 0.0)
    with pytest.raises(MeasureError):
        judge_dr3(w, VDD)
    w = dr3_record()
    w["rst"] = np.where(w["time"] < 2.1e-6, VDD, 0.0)
    with pytest.raises(MeasureError):
        judge_dr3(w, VDD)


def test_rearm_cases():
    assert judge_rearm(rearm_record(), VDD) == (False, False)
    assert judge_rearm(rearm_record(stuck=True), VDD) == (True, True)
    assert judge_rearm(rearm_record(lost=True), VDD) == (False, True)


def test_reset_kick_both_signs_and_edges():
    assert judge_reset(reset_record(), VDD) == (pytest.approx(0.0), 0)
    k_up, _ = judge_reset(reset_record(kick=2e-3), VDD)
    k_dn, _ = judge_reset(reset_record(kick=-2e-3), VDD)
    assert k_up == pytest.approx(2e-3) and k_dn == pytest.approx(2e-3)
    assert judge_reset(reset_record(edge=True), VDD)[1] == 1


def test_run_needs_every_record(tmp_path):
    for d in (1, 2, 3):
        write_table(tmp_path / f"seq_rearm_d{d}.txt", rearm_record(stuck=(d == 1)))
    write_table(tmp_path / "seq_reset_w20.txt", reset_record(kick=0.05e-3))
    write_table(tmp_path / "seq_reset_w2000.txt", reset_record(kick=0.3e-3))
    with pytest.raises(MeasureError):
        run(str(tmp_path), VDD)
    write_table(tmp_path / "seq_dr1.txt", rearm_record(lost=True))
    write_table(tmp_path / "seq_dr3.txt", dr3_record(move=1.5e-3))
    out = run(str(tmp_path), VDD)
    assert out["rearm_stuck"] == 1 and out["vblr_kick_mv"] == pytest.approx(0.3)
    assert out["dr1_lost"] == 1 and out["dr3_lost"] == 0
    assert out["dr3_overwrite_mv"] == pytest.approx(1.5, abs=1e-3)
    (tmp_path / "seq_reset_w20.txt").unlink()
    with pytest.raises(MeasureError):
        run(str(tmp_path), VDD)
