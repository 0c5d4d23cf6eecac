import pytest

from measure import MeasureError
from measure.threshold import bisect, firing_charge, measure, pick_code


def model(thr_raw, lsb=0.3):
    """A discriminator that fires above thr_raw + (code - 8) * lsb."""
    return lambda q, code: q > thr_raw + (code - 8) * lsb


def test_bisect_known_answer():
    assert bisect(lambda q: q > 1.37, 0.0, 4.0) == pytest.approx(1.37, abs=0.03)


def test_firing_charge_from_either_side():
    assert firing_charge(lambda q: q > 3.1, 2.0, 0.25) == pytest.approx(3.1, abs=0.03)
    assert firing_charge(lambda q: q > 0.9, 2.0, 0.25) == pytest.approx(0.9, abs=0.03)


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


def test_parse_probe_reads_fired_and_refuses_errors():
    from measure.threshold import parse_probe
    assert parse_probe(["x\n", "probe_result = 1.79 0.0001\n"], 1.8) is True
    assert parse_probe(["probe_result = 0.2 0.0001\n"], 1.8) is False
    with pytest.raises(MeasureError):
        parse_probe(["probe_result = 1.79 1.79\n"], 1.8)      # high before the charge
    with pytest.raises(MeasureError):
        parse_probe(["Error: no such vector disc\n", "probe_result = 1.79 0\n"], 1.8)
    with pytest.raises(MeasureError):
        parse_probe(["nothing here\n"], 1.8)
    with pytest.raises(MeasureError):
        parse_probe(["probe_result = abc 0\n"], 1.8)


def test_measure_uses_the_samples_own_step():
    # A step of 0.36 fC: the nominal pick from 2.9 fC is code 5 (3 steps: 1.82 fC), the
    # sample's own step picks code 6 (2 steps: 2.18 fC); the nearer one (2.18) is kept.
    out = measure(model(2.9, lsb=0.36))
    assert out["trim_code"] in (5, 6)
    assert abs(out["thr_fc"] - 2.0) <= 0.18 + 0.03
    assert out["lsb_fc"] == pytest.approx(0.36, abs=0.03)


def test_trim_that_moves_the_wrong_way_fails():
    with pytest.raises(MeasureError):
        measure(model(2.6, lsb=-0.3))


def test_each_probe_is_asked_once():
    asked = []

    def counted(q, code):
        asked.append((round(q, 6), code))
        return q > 1.17 + (code - 8) * 0.3
    out = measure(counted)
    assert out["thr_raw_fc"] == pytest.approx(1.17, abs=0.03)
    assert len(asked) == len(set(asked))
