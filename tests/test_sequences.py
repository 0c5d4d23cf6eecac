import numpy as np
import pytest

from measure import MeasureError
from measure.sequences import judge_rearm, judge_reset, run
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
    out = run(str(tmp_path), VDD)
    assert out["rearm_stuck"] == 1 and out["vblr_kick_mv"] == pytest.approx(0.3)
    (tmp_path / "seq_reset_w20.txt").unlink()
    with pytest.raises(MeasureError):
        run(str(tmp_path), VDD)
