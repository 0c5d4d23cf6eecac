import numpy as np
import pytest

from measure import MeasureError
from measure.stab import phase_margin, run
from helpers import write_table


def two_pole(f, a0, p1, p2):
    s = 2j * np.pi * f
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def record(f, L):
    return {"frequency": f, "lm": 20 * np.log10(np.abs(L)),
            "lp": np.degrees(np.unwrap(np.angle(L)))}


def test_two_pole_known_margin():
    f = np.logspace(2, 10, 2001)
    # a0 = 1000, p1 = 1 kHz, p2 = 1 MHz: crossover near 786 kHz, margin about 52 deg
    L = two_pole(f, 1000, 1e3, 1e6)
    pm, fc = phase_margin(f, 20 * np.log10(np.abs(L)), np.degrees(np.unwrap(np.angle(L))))
    wc = fc * 2 * np.pi
    expect = 180 - np.degrees(np.arctan(fc / 1e3) + np.arctan(fc / 1e6))
    assert abs(L[np.argmin(abs(f - fc))]) == pytest.approx(1, rel=0.02)
    assert pm == pytest.approx(expect, abs=0.2)
    assert 45 < pm < 60 and wc > 0


def test_worst_case_of_a_loop_in_both_orders(tmp_path):
    f = np.logspace(2, 10, 801)
    write_table(tmp_path / "stab_x_a.txt", record(f, two_pole(f, 1000, 1e3, 1e6)))
    write_table(tmp_path / "stab_x_b.txt", record(f, two_pole(f, 1000, 1e3, 1e8)))
    out = run(str(tmp_path))
    assert out["pm_x_deg"] == pytest.approx(out["pm_x_a_deg"])
    assert out["pm_x_b_deg"] > out["pm_x_a_deg"]
    (tmp_path / "stab_x_a.txt").rename(tmp_path / "stab_x_z.txt")
    assert run(str(tmp_path))["pm_x_deg"] == pytest.approx(out["pm_x_a_deg"])


def test_no_crossover_or_no_gain_fails():
    f = np.logspace(2, 10, 101)
    with pytest.raises(MeasureError):
        phase_margin(f, np.full_like(f, 10.0), np.zeros_like(f))
    with pytest.raises(MeasureError):
        phase_margin(f, np.full_like(f, -10.0), np.zeros_like(f))


def test_phase_is_wrapped_and_unstable_stays_unstable():
    f = np.logspace(2, 10, 2001)
    L = two_pole(f, 1000, 1e3, 1e6)
    m = 20 * np.log10(np.abs(L))
    p = np.degrees(np.unwrap(np.angle(L)))
    pm, _ = phase_margin(f, m, p)
    assert phase_margin(f, m, p + 360.0)[0] == pytest.approx(pm)     # same loop, phase + 360
    # three poles at 1 MHz with 1000x gain: phase near -240 at crossover, margin negative
    s = 2j * np.pi * f
    L3 = 1000 / (1 + s / (2 * np.pi * 1e3)) / (1 + s / (2 * np.pi * 1e5)) ** 2
    pm3, _ = phase_margin(f, 20 * np.log10(np.abs(L3)), np.degrees(np.unwrap(np.angle(L3))))
    assert pm3 < 0


def test_outer_loop_null_at_low_frequency():
    # gain rising from below 0 dB (an outer loop nulls it), then a two-pole fall
    f = np.logspace(0, 10, 2001)
    s = 2j * np.pi * f
    L = (s / (2 * np.pi * 100)) * 1000 / (1 + s / (2 * np.pi * 1e3)) / (1 + s / (2 * np.pi * 1e6))
    pm, fc = phase_margin(f, 20 * np.log10(np.abs(L)), np.degrees(np.unwrap(np.angle(L))))
    assert fc > 1e4 and 60 < pm < 150
