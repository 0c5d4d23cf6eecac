import numpy as np
import pytest

from measure import MeasureError
from measure.startup import settle_time


def test_exponential_settling_known_time():
    t = np.linspace(0, 60e-6, 30001)
    i = 1e-6 * (1 - np.exp(-t / 4e-6))
    ts, final = settle_time(t, i)
    assert final == pytest.approx(1e-6, rel=1e-4)
    assert ts == pytest.approx(4e-6 * np.log(20), rel=0.01)


def test_overshoot_counts_from_above():
    t = np.linspace(0, 60e-6, 30001)
    i = 1e-6 * (1 + 0.5 * np.exp(-t / 4e-6))       # starts 50% high
    ts, _ = settle_time(t, i)
    assert ts == pytest.approx(4e-6 * np.log(10), rel=0.01)


def test_no_start_fails():
    t = np.linspace(0, 60e-6, 301)
    with pytest.raises(MeasureError):
        settle_time(t, np.full_like(t, 1e-12))
