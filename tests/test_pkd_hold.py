import numpy as np
import pytest

from measure import MeasureError
from measure.pkd_hold import figures
from helpers import write_table, semi_gauss

VDD = 1.8


def record(path, q, held_err=0.0, pf_delay=10e-9, t_arm=0.7e-6, arm=True, pf=True,
           rest_margin=0.022, pf_rest=False, cols=("v(xpkd.x)", "v(xpkd.vpf)")):
    """A peak-detector record: ref a CR-RC^4 pulse of q x 6 mV from 0.3 us peaking at 1.3 us,
    vh tracking it 2 mV high and then holding its top plus held_err from pf on; at rest, x sits
    rest_margin below vpf (1.0 V), and pf is high before the pulse if pf_rest."""
    t = np.arange(0, 3.8e-6 + 1e-12, 2e-9)
    amp = q * 6e-3
    ref = 0.70 + semi_gauss(t, 0.3e-6, 1e-6, amp)
    t_pk = 1.3e-6
    t_pf = t_pk + pf_delay
    vh = np.where(t < t_pf, ref + 0.002, 0.70 + 0.002 + amp + held_err)
    pfv = np.where((t >= t_pf) & pf, VDD, 0.0)
    if pf_rest:
        pfv = np.where(t < 0.3e-6, VDD, pfv)
    trk = np.where((t >= t_arm) & arm, 0.0, VDD)
    vpf = np.full_like(t, 1.0)
    x = np.where(t < 0.3e-6, 1.0 - rest_margin, 0.8)
    table = {"time": t, "v(ref)": ref, "v(vsh)": ref, "v(vh)": vh, "v(pf)": pfv, "v(trk)": trk}
    table.update(dict(zip(cols, (x, vpf))))
    write_table(path / f"pkd_hold_q{q}.txt", table)


def test_known_errors_delays_and_walk(tmp_path):
    errs = {2: 0.0, 5: 0.0, 20: 3e-3, 100: 0.0}           # a 3 mV bump at 20 fC
    delays = {2: 5e-9, 5: 30e-9, 20: 12e-9, 100: 40e-9}
    for q in errs:
        record(tmp_path, q, errs[q], delays[q])
    out = figures(str(tmp_path), VDD)
    assert out["held_err_q20_mv"] == pytest.approx(3.0, abs=0.02)
    assert out["held_err_q100_mv"] == pytest.approx(0.0, abs=0.02)
    assert out["pf_delay_q5_ns"] == pytest.approx(30.0, abs=1.2)
    assert out["pf_delay_q100_ns"] == pytest.approx(40.0, abs=1.2)
    assert out["pf_walk_ns"] == pytest.approx(28.0, abs=1.2)  # 5 to 100 fC only: 40 - 12
    # least-squares line through (rise, held) with the bump: residual by hand
    r = np.array([12, 30, 120, 600]) * 1e-3
    h = r + np.array([0, 0, 3e-3, 0])
    g, o = np.polyfit(r, h, 1)
    expect = np.max(np.abs(h - (g * r + o))) / 0.6 * 100
    assert out["held_inl_pct"] == pytest.approx(expect, rel=0.03)
    assert 0.2 < out["held_inl_pct"] < 0.5


def test_walk_and_inl_in_both_orders(tmp_path):
    for q, d in {2: 0.0, 5: 40e-9, 20: 12e-9, 100: 30e-9}.items():
        record(tmp_path, q, 0.0, d)
    a = figures(str(tmp_path), VDD)
    for q, d in {2: 0.0, 5: 12e-9, 20: 30e-9, 100: 40e-9}.items():
        record(tmp_path, q, 0.0, d)
    b = figures(str(tmp_path), VDD)
    assert a["pf_walk_ns"] == pytest.approx(28.0, abs=1.2)
    assert b["pf_walk_ns"] == pytest.approx(28.0, abs=1.2)
    assert a["held_inl_pct"] < 0.01 and b["held_inl_pct"] < 0.01


def test_early_pf_is_negative_delay(tmp_path):
    for q in (5, 20, 100):
        record(tmp_path, q, 0.0, -20e-9 if q == 5 else 10e-9)
    out = figures(str(tmp_path), VDD)
    assert out["pf_delay_q5_ns"] == pytest.approx(-20.0, abs=1.2)
    assert out["pf_walk_ns"] == pytest.approx(30.0, abs=1.2)


def test_missing_or_garbled_records_fail(tmp_path):
    for q in (5, 20):
        record(tmp_path, q)
    with pytest.raises(MeasureError):                       # two records only
        figures(str(tmp_path), VDD)
    record(tmp_path, 100, arm=False)
    with pytest.raises(MeasureError):                       # trk never falls
        figures(str(tmp_path), VDD)
    record(tmp_path, 100, pf=False)
    with pytest.raises(MeasureError):                       # pf never rises
        figures(str(tmp_path), VDD)
    (tmp_path / "pkd_hold_q100.txt").write_text("time v(ref)\n1 2\n")
    with pytest.raises(MeasureError):                       # garbled
        figures(str(tmp_path), VDD)


def test_rest_margin_and_pf_high_at_rest(tmp_path):
    for q, m in {2: 0.030, 5: 0.022, 20: 0.025, 100: 0.040}.items():
        record(tmp_path, q, rest_margin=m)
    out = figures(str(tmp_path), VDD)
    assert out["pf_rest_margin_mv"] == pytest.approx(22.0, abs=0.01)   # the least
    assert out["pf_rest_high"] == 0
    for q, m in {2: 0.040, 5: 0.025, 20: 0.022, 100: 0.030}.items():   # other order
        record(tmp_path, q, rest_margin=m)
    assert figures(str(tmp_path), VDD)["pf_rest_margin_mv"] == pytest.approx(22.0, abs=0.01)
    record(tmp_path, 20, rest_margin=-0.004, pf_rest=True)             # x above vpf: pf high
    out = figures(str(tmp_path), VDD)
    assert out["pf_rest_margin_mv"] == pytest.approx(-4.0, abs=0.01)
    assert out["pf_rest_high"] == 1


def test_missing_rest_nodes_fail(tmp_path):
    for q in (5, 20, 100):
        record(tmp_path, q)
    record(tmp_path, 2, cols=("v(xpkd.x)", "v(other)"))
    with pytest.raises(MeasureError):
        figures(str(tmp_path), VDD)
