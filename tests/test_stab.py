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


# ---- the command's decks ----
from measure.stab import check_log, frontend_deck, point_at_copy  # noqa: E402

FIXTURE = """* fixture
xb vdd 0 b1 b2 bias
xc in vcsa b1 vdd 0 amp
Rl vcsa 0 1k
"""
NETLIST = """.subckt bias vdd vss o1 o2
R1 vdd o1 1k
.ends bias
.subckt amp in out bias vdd vss
Xg out in bias vdd vss stage
Cf out in 1p
.ends amp
.subckt stage o i b vdd vss
R1 o i 1k
.ends stage
"""


def test_fixture_points_its_one_instance_at_the_copy():
    text, inst, nets = point_at_copy(FIXTURE, "amp", "lp", ["in", "out", "bias", "vdd", "vss"])
    assert "xc in vcsa b1 vdd 0 amp__lp" in text and "xb vdd 0 b1 b2 bias" in text
    assert inst == "xc" and nets["out"] == "vcsa"
    with pytest.raises(MeasureError):                  # no instance of it
        point_at_copy(FIXTURE, "nocell", "lp", [])
    with pytest.raises(MeasureError):                  # two instances of it
        point_at_copy(FIXTURE + "xc2 a b c vdd 0 amp\n", "amp", "lp", ["in", "out", "bias", "vdd", "vss"])
    with pytest.raises(MeasureError):                  # port count differs
        point_at_copy(FIXTURE, "amp", "lp", ["in", "out"])


def test_frontend_deck_reads_port_and_inner_nets():
    brk = {"row": "csa", "loop": "lp", "cell": "amp", "instance": "Xg", "node": "in",
           "acground": None}
    deck, copy = frontend_deck(brk, NETLIST, FIXTURE, "H", "N", "B")
    assert "let lg = -v(in) / v(xc.in__amp)" in deck           # a port: the fixture's net
    assert "stab_csa_lptp{$tpv}.txt" in deck and "optran 1 1 1 0 0 0" in deck
    assert ".include H" in deck and ".include B" in deck and "amp__lp" in deck
    assert ".subckt stage__lp" in copy and "bias__lp" not in copy
    brk["node"] = "out"
    deck, _ = frontend_deck(brk, NETLIST, FIXTURE, "H", "N", "B")
    assert "let lg = -v(vcsa) / v(xc.out__amp)" in deck
    brk.update(instance="Cf", node="in")                       # not an X instance
    with pytest.raises(MeasureError):
        frontend_deck(brk, NETLIST, FIXTURE, "H", "N", "B")


def test_log_with_transient_op_or_error_fails():
    good = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    check_log(good, 0)
    for bad, rc in [(good + "Note: Transient op started\nNote: Transient op finished successfully\n", 0),
                    ("Error: The operating point could not be simulated successfully.\n", 0),
                    ("op simulation(s) aborted\n", 0),
                    (good, 1)]:
        with pytest.raises(MeasureError):
            check_log(bad, rc)


def test_missing_row_fails(tmp_path):
    f = np.logspace(2, 10, 401)
    write_table(tmp_path / "stab_x_a.txt", record(f, two_pole(f, 1000, 1e3, 1e6)))
    assert "pm_x_deg" in run(str(tmp_path), ["x"])
    with pytest.raises(MeasureError):
        run(str(tmp_path), ["x", "y"])
