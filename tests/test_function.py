import pytest

from measure import MeasureError
from measure.function import judge, run, amplitude_tolerance
from helpers import channel_event, write_table


def test_a_clean_event_counts():
    ok, notes, figs = judge(channel_event(), 1.8)
    assert ok, notes
    assert figs["amp_mv"] == pytest.approx(120, abs=0.1)
    assert figs["t_pf_minus_peak_ns"] == pytest.approx(10, abs=2)


def test_tolerance_is_the_smaller_of_5pct_fs_and_25pct():
    assert amplitude_tolerance(0.012) == pytest.approx(0.003)
    assert amplitude_tolerance(0.6) == pytest.approx(0.030)


def test_2fc_event_whose_amplitude_was_not_held_is_missed():
    # 12 mV event, PK_OUT left at baseline: 12 mV short, inside 5% FS but not inside 25%.
    ok, notes, _ = judge(channel_event(amp=0.012, held_err=-0.012), 1.8)
    assert not ok and any("held rise" in n for n in notes)
    # 4 mV high is out too, 2 mV high is in.
    assert not judge(channel_event(amp=0.012, held_err=0.004), 1.8)[0]
    assert judge(channel_event(amp=0.012, held_err=0.002), 1.8)[0]


def test_pf_window_both_signs():
    assert judge(channel_event(pf_delay=140e-9), 1.8)[0]
    assert not judge(channel_event(pf_delay=300e-9), 1.8)[0]
    assert not judge(channel_event(pf_delay=-300e-9), 1.8)[0]


def test_unarmed_or_no_pf_is_missed():
    assert not judge(channel_event(arm=False), 1.8)[0]
    assert not judge(channel_event(pf=False), 1.8)[0]


def test_arming_must_follow_a_rising_disc_edge():
    # 3 ns after disc's edge counts, and 3 ns before its half-supply crossing; 100 ns after it (a
    # flip-flop that switched late, or on the falling edge) does not; nor does a disc edge that
    # comes 20 ns after trk fell.
    assert judge(channel_event(arm_after_disc=3e-9), 1.8)[0]
    assert judge(channel_event(arm_after_disc=-3e-9), 1.8)[0]
    ok, notes, _ = judge(channel_event(arm_after_disc=100e-9), 1.8)
    assert not ok and any("disc edge" in n for n in notes)
    assert not judge(channel_event(arm_after_disc=-20e-9), 1.8)[0]


def test_flip_flops_hold_until_rst():
    ok, notes, _ = judge(channel_event(disarm_at=5.0e-6), 1.8)
    assert not ok and any("trk rose" in n for n in notes)
    ok, notes, _ = judge(channel_event(flag_fall_at=5.0e-6), 1.8)
    assert not ok and any("FLAG fell" in n for n in notes)


def test_flag_must_rise_after_pf_not_before():
    assert judge(channel_event(flag_after_pf=20e-9), 1.8)[0]
    assert judge(channel_event(flag_after_pf=-3e-9), 1.8)[0]
    assert not judge(channel_event(flag_after_pf=-20e-9), 1.8)[0]
    assert not judge(channel_event(flag_after_pf=80e-9), 1.8)[0]


def test_tac_must_rise_and_hold():
    assert not judge(channel_event(tac_slope=0.0), 1.8)[0]
    assert not judge(channel_event(tac_hold_drift=0.01), 1.8)[0]
    assert not judge(channel_event(tac_hold_drift=-0.01), 1.8)[0]


def test_rst_must_return_pk_out():
    assert not judge(channel_event(return_err=0.02), 1.8)[0]


def test_run_counts_and_needs_all_records(tmp_path):
    for k in range(12):
        write_table(tmp_path / f"fn_{k:02d}.txt",
                    channel_event(held_err=0.05 if k == 3 else 0.0))
    count, lines = run(str(tmp_path), 1.8)
    assert count == 11
    assert "MISSED" in lines[3]
    (tmp_path / "fn_05.txt").unlink()
    with pytest.raises(MeasureError):
        run(str(tmp_path), 1.8)


def test_garbled_record_is_not_counted(tmp_path):
    for k in range(12):
        write_table(tmp_path / f"fn_{k:02d}.txt", channel_event())
    (tmp_path / "fn_07.txt").write_text("time vsh\n0 1\n")
    count, lines = run(str(tmp_path), 1.8)
    assert count == 11 and "not judged" in lines[7]
