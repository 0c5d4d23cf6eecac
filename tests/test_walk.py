import pytest

from measure import MeasureError
from measure.walk import event_delay, run, slope, spread
from helpers import channel_event, write_table


def test_slope_and_delay_known_answer():
    a = (3e-6, 6e-6, 0.12 * 2.0)      # started 1 us after the charge at 0.12 V/us
    b = (3e-6, 7e-6, 0.12 * 3.0)
    s = slope(a, b)
    assert s == pytest.approx(0.12e6)
    assert event_delay(a, s) == pytest.approx(1e-6)


def test_slope_order_does_not_matter_and_close_stops_fail():
    a = (0, 6e-6, 0.24)
    b = (0, 7e-6, 0.36)
    assert slope(a, b) == pytest.approx(slope(b, a))
    with pytest.raises(MeasureError):
        slope(a, (0, 6.1e-6, 0.25))
    with pytest.raises(MeasureError):
        slope(a, (0, 7e-6, 0.1))


def test_spread_in_both_orders():
    assert spread([1e-9, 5e-9, 3e-9]) == pytest.approx(4e-9)
    assert spread([5e-9, 1e-9]) == pytest.approx(spread([1e-9, 5e-9]))
    with pytest.raises(MeasureError):
        spread([1e-9])


def test_run_reads_walk_from_tac(tmp_path):
    delays = {5: 30e-9, 10: 20e-9, 20: 15e-9, 50: 12e-9, 100: 10e-9}
    for shape in ("ramp", "fast"):
        for q, d in delays.items():
            d2 = d if shape == "ramp" else d / 2
            write_table(tmp_path / f"walk_{shape}_q{q:03d}.txt",
                        channel_event(amp=0.006 * q, pf_delay=d2))
    # The slope's second run: the 20 fC ramp event again, STOP 1 us later.
    write_table(tmp_path / "walk_slope_late.txt",
                channel_event(amp=0.12, pf_delay=15e-9, t_stop=7.5e-6, t_rst=8.5e-6))
    out = run(str(tmp_path), 1.8)
    assert out["slope_v_per_us"] == pytest.approx(0.12, rel=1e-3)
    assert out["walk_ramp_ns"] == pytest.approx(20.0, abs=0.5)
    assert out["walk_fast_ns"] == pytest.approx(10.0, abs=0.5)
    (tmp_path / "walk_slope_late.txt").unlink()
    with pytest.raises(MeasureError):
        run(str(tmp_path), 1.8)


def test_an_event_never_armed_or_found_gives_no_walk(tmp_path):
    # A TAC that never ran (no arming, or no pf) drifts by microvolts: that is no event time.
    for q in (5, 10, 20, 50, 100):
        for shape in ("ramp", "fast"):
            write_table(tmp_path / f"walk_{shape}_q{q:03d}.txt", channel_event(amp=0.006 * q))
    write_table(tmp_path / "walk_slope_late.txt",
                channel_event(amp=0.12, t_stop=7.5e-6, t_rst=8.5e-6))
    assert run(str(tmp_path), 1.8)["walk_ramp_ns"] < 0.5
    write_table(tmp_path / "walk_ramp_q010.txt", channel_event(amp=0.06, arm=False))
    with pytest.raises(MeasureError):
        run(str(tmp_path), 1.8)
    write_table(tmp_path / "walk_ramp_q010.txt", channel_event(amp=0.06))
    write_table(tmp_path / "walk_slope_late.txt",
                channel_event(amp=0.12, t_stop=7.5e-6, t_rst=8.5e-6, pf=False))
    with pytest.raises(MeasureError):
        run(str(tmp_path), 1.8)
