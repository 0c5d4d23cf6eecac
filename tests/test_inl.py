import numpy as np
import pytest

from measure import MeasureError
from measure.inl import inl_percent, run
from helpers import channel_event, write_table

CHARGES = [2, 5, 10, 20, 35, 50, 75, 100]


def test_straight_line_has_no_inl():
    q = np.array(CHARGES, float)
    inl, gain = inl_percent(q, 0.006 * q + 0.001)
    assert inl == pytest.approx(0, abs=1e-9)
    assert gain == pytest.approx(0.006)


def test_one_bent_point_gives_known_inl():
    q = np.array(CHARGES, float)
    a = 0.006 * q
    a[3] += 0.006          # 6 mV off at 20 fC: 1% of a 0.6 V full scale before the refit
    inl, _ = inl_percent(q, a)
    # The least-squares line moves towards the bent point, so the residual is a little under 1%.
    assert 0.8 < inl < 1.0
    a2 = 0.006 * q
    a2[3] += 0.012
    assert inl_percent(q, a2)[0] == pytest.approx(2 * inl, rel=0.02)


def test_inl_is_not_fooled_by_sign():
    q = np.array(CHARGES, float)
    up = 0.006 * q
    up[4] += 0.003
    down = 0.006 * q
    down[4] -= 0.003
    assert inl_percent(q, up)[0] == pytest.approx(inl_percent(q, down)[0], rel=1e-3)


def test_bad_sets_fail():
    with pytest.raises(MeasureError):
        inl_percent([1, 2], [1, 2])
    with pytest.raises(MeasureError):
        inl_percent([1, 1, 2], [1, 1, 2])
    with pytest.raises(MeasureError):
        inl_percent([1, 2, 3], [3, 2, 1])


def _records(tmp_path, bend_shape=None):
    for shape in ("fast", "ramp"):
        for q in CHARGES:
            err = 0.009 if (shape == bend_shape and q == 50) else 0.0
            ev = channel_event(amp=0.006 * q, held_err=err)
            ev["vcsa"] = 1.2 + 0.001 * q * (ev["time"] > 3e-6)
            write_table(tmp_path / f"inl_{shape}_q{q:03d}.txt", ev)


def test_worst_shape_is_reported_in_both_orders(tmp_path):
    _records(tmp_path, bend_shape="ramp")
    res, exc = run(str(tmp_path), 1.8)
    assert res["ramp"][0] > 1.0 and res["fast"][0] < 0.01
    assert exc == pytest.approx(0.1, abs=1e-6)
    for f in tmp_path.iterdir():
        f.unlink()
    _records(tmp_path, bend_shape="fast")
    res, _ = run(str(tmp_path), 1.8)
    assert res["fast"][0] > 1.0 and res["ramp"][0] < 0.01


def test_missing_shape_fails(tmp_path):
    _records(tmp_path)
    for f in tmp_path.glob("inl_ramp_*"):
        f.unlink()
    with pytest.raises(MeasureError):
        run(str(tmp_path), 1.8)
