import pytest

from measure import MeasureError
from measure.threshold import bisect, firing_charge, measure, pick_code


def model(thr_raw, lsb=0.3):
    """A discriminator that fires above thr_raw + (code - 8) * lsb."""
    return lambda q, code: q > thr_raw + (code - 8) * lsb


def test_bisect_known_answer():
    assert bisect(lambda q: q > 1.37, 0.0, 4.0) == pytest.approx(1.37, abs=0.03)


def test_firing_charge_from_either_side():
    assert firing_charge(lambda q: q > 3.1, 2.0) == pytest.approx(3.1, abs=0.03)
    assert firing_charge(lambda q: q > 0.9, 2.0) == pytest.approx(0.9, abs=0.03)


def test_pick_code_both_directions():
    assert pick_code(2.6) == 6          # too high: lower the threshold by two steps
    assert pick_code(1.4) == 10         # too low: raise it by two steps
    assert pick_code(2.0) == 8
    assert pick_code(9.0) == 0 and pick_code(-5.0) == 15


def test_measure_trims_to_target_in_both_directions():
    for raw in (2.55, 1.45):
        out = measure(model(raw))
        assert out["thr_raw_fc"] == pytest.approx(raw, abs=0.03)
        assert out["thr_fc"] == pytest.approx(2.0, abs=0.15 + 0.03)
        assert out["lsb_fc"] == pytest.approx(0.3, abs=0.03)


def test_never_or_always_firing_fails():
    with pytest.raises(MeasureError):
        measure(lambda q, code: False)
    with pytest.raises(MeasureError):
        measure(lambda q, code: True)
