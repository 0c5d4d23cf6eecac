import numpy as np
import pytest

from measure import MeasureError
from measure.wave import crossings, first_crossing, peak, read_wrdata, value_at
from helpers import write_table, semi_gauss


def test_crossings_rise_and_fall_are_not_swapped():
    t = np.linspace(0, 10, 1001)
    v = np.where((t > 2) & (t < 7), 1.0, 0.0)
    assert crossings(t, v, 0.5, "rise") == pytest.approx([2.0], abs=0.02)
    assert crossings(t, v, 0.5, "fall") == pytest.approx([7.0], abs=0.02)


def test_crossing_interpolates():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 2.0])
    assert first_crossing(t, v, 0.25, "rise") == pytest.approx(0.25)


def test_no_crossing_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        first_crossing(t, np.zeros_like(t), 0.5, "rise")
    with pytest.raises(MeasureError):
        crossings(t, t, 0.5, "up")


def test_peak_is_refined_between_samples():
    t = np.arange(0, 4e-6, 2e-9)
    v = semi_gauss(t, 1e-6, 1e-6, 0.3)
    tp, vp = peak(t, v, 0, 4e-6)
    assert tp == pytest.approx(2e-6, abs=0.2e-9)
    assert vp == pytest.approx(0.3, rel=1e-5)


def test_value_at_outside_record_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        value_at(t, t, 1.5)


def test_read_wrdata_round_trip(tmp_path):
    p = tmp_path / "w.txt"
    write_table(p, {"time": np.array([0, 1, 2.0]), "vsh": np.array([0.7, 0.8, 0.9])})
    w = read_wrdata(p)
    assert list(w["vsh"]) == pytest.approx([0.7, 0.8, 0.9])


def test_read_wrdata_garbled_and_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt")
    p = tmp_path / "bad.txt"
    p.write_text("time vsh\n0 0.7\n1 0.8 0.9\n2 1\n")
    with pytest.raises(MeasureError):
        read_wrdata(p)
    p.write_text("time vsh\n0 0.7\n1 abc\n2 1\n")
    with pytest.raises(MeasureError):
        read_wrdata(p)
    p.write_text("")
    with pytest.raises(MeasureError):
        read_wrdata(p)
