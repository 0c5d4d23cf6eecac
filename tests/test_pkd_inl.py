import numpy as np
import pytest

from measure import MeasureError
from measure.pkd_inl import figures, held_point, inl_percent, peak_time, run
from measure.wave import read_wrdata
from helpers import semi_gauss, step, write_table

HEIGHTS = [0.012, 0.06, 0.15, 0.3, 0.45, 0.6]
VDD = 1.8


def pkd_record(height, held_err=0.0, t0=1.5e-6, t_arm=1.7e-6, pf_delay=80e-9, dt=2e-9,
               t_end=5.2e-6, arm=True, pf=True, base=0.70, offset=0.0005, kick=0.0):
    """One pkd_inl record of an ideal peak detector: vh follows vin, holds its peak at pf. `kick`
    lifts vin (not vref, the unloaded copy) by that much from hld's edge on, decaying in 20 ns."""
    t = np.arange(0, t_end + dt / 2, dt)
    vs = base + semi_gauss(t, t0, 1e-6, height)
    t_pk = t0 + 1e-6
    t_pf = t_pk + pf_delay
    vh = np.where(t < t_pk, vs, base + height) + offset
    vh = np.where(t >= t_pf, base + height + offset + held_err, vh)
    trk = VDD * (1 - step(t, t_arm, 0, 1)) if arm else np.full_like(t, VDD)
    pfv = step(t, t_pf, 0, VDD) if pf else np.zeros_like(t)
    hld = step(t, t_pf + 1e-9, 0, VDD)
    vin = vs + np.where(t >= t_pf + 1e-9, kick * np.exp(-(t - t_pf - 1e-9) / 20e-9), 0.0)
    return {"time": t, "vs": vs, "vin": vin, "vref": vs, "vh": vh, "pf": pfv, "trk": trk,
            "hld": hld}


def write_set(folder, bend_shape=None, bend=0.006, k_bent=3):
    for shape in ("fast", "ramp"):
        for k, h in enumerate(HEIGHTS):
            err = bend if (shape == bend_shape and k == k_bent) else 0.0
            write_table(folder / f"pkd_{shape}_{k}.txt", pkd_record(h, held_err=err))


def test_held_point_reads_height_and_held_value(tmp_path):
    write_table(tmp_path / "r.txt", pkd_record(0.3, held_err=-0.002))
    h, held = held_point(read_wrdata(str(tmp_path / "r.txt")), VDD)
    assert h == pytest.approx(0.3, abs=2e-4)
    assert held == pytest.approx(0.298, abs=2e-4)


def test_straight_line_has_no_inl(tmp_path):
    write_set(tmp_path)
    res = run(str(tmp_path), VDD)
    for s in ("fast", "ramp"):
        assert res[s][0] < 0.01
        assert res[s][1] == pytest.approx(1.0, abs=0.002)


def test_one_bent_point_gives_known_inl():
    h = np.array(HEIGHTS)
    a = h.copy()
    a[3] += 0.006          # 6 mV at 300 mV: 1% of 600 mV before the refit
    inl, _ = inl_percent(h, a)
    assert 0.75 < inl < 1.0
    a2 = h.copy()
    a2[3] += 0.012
    assert inl_percent(h, a2)[0] == pytest.approx(2 * inl, rel=0.02)
    a3 = h.copy()
    a3[3] -= 0.006         # the same bend downwards
    assert inl_percent(h, a3)[0] == pytest.approx(inl, rel=1e-3)


def test_full_scale_is_600_mv_not_the_fitted_span():
    h = np.array(HEIGHTS)
    a = 0.5 * h            # half the gain: the same bend is the same share of 600 mV
    a[3] += 0.006
    b = h.copy()
    b[3] += 0.006
    assert inl_percent(h, a)[0] == pytest.approx(inl_percent(h, b)[0], rel=0.02)


def test_worst_shape_is_reported_in_both_orders(tmp_path):
    write_set(tmp_path, bend_shape="ramp")
    res = run(str(tmp_path), VDD)
    assert res["ramp"][0] > 0.7 and res["fast"][0] < 0.01
    for f in tmp_path.iterdir():
        f.unlink()
    write_set(tmp_path, bend_shape="fast")
    res = run(str(tmp_path), VDD)
    assert res["fast"][0] > 0.7 and res["ramp"][0] < 0.01


def test_held_value_is_read_after_pf_not_before(tmp_path):
    # a record whose vh drops 10 mV at pf: the value after pf counts
    write_table(tmp_path / "r.txt", pkd_record(0.3, held_err=-0.010))
    _, held = held_point(read_wrdata(str(tmp_path / "r.txt")), VDD)
    assert held == pytest.approx(0.290, abs=2e-4)


def test_missing_shape_fails(tmp_path):
    write_set(tmp_path)
    for f in tmp_path.glob("pkd_ramp_*"):
        f.unlink()
    with pytest.raises(MeasureError):
        run(str(tmp_path), VDD)


def test_no_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        run(str(tmp_path), VDD)


def test_no_arming_or_no_pf_fails(tmp_path):
    write_table(tmp_path / "a.txt", pkd_record(0.3, arm=False))
    with pytest.raises(MeasureError):
        held_point(read_wrdata(str(tmp_path / "a.txt")), VDD)
    write_table(tmp_path / "b.txt", pkd_record(0.3, pf=False))
    with pytest.raises(MeasureError):
        held_point(read_wrdata(str(tmp_path / "b.txt")), VDD)


def test_flat_source_fails(tmp_path):
    write_table(tmp_path / "f.txt", pkd_record(0.0))
    with pytest.raises(MeasureError):
        held_point(read_wrdata(str(tmp_path / "f.txt")), VDD)


def test_garbled_record_fails(tmp_path):
    write_set(tmp_path)
    (tmp_path / "pkd_fast_2.txt").write_text("time vs vin vref vh pf trk hld\n0 0.7 0.7\n")
    with pytest.raises(MeasureError):
        run(str(tmp_path), VDD)
    (tmp_path / "pkd_fast_2.txt").unlink()
    (tmp_path / "pkd_odd_2.txt").write_text("time vs\n")
    with pytest.raises(MeasureError):
        run(str(tmp_path), VDD)


def test_bad_sets_fail():
    with pytest.raises(MeasureError):
        inl_percent([0.1, 0.2], [0.1, 0.2])
    with pytest.raises(MeasureError):
        inl_percent([0.1, 0.1, 0.2], [0.1, 0.1, 0.2])
    with pytest.raises(MeasureError):
        inl_percent([0.1, 0.2, 0.3], [0.3, 0.2, 0.1])


# --- t_pf - t_peak (the review DR-5's figure) ---
TPF_FAST = [0.012, 0.03, 0.06, 0.15, 0.3, 0.45, 0.6]


def write_tpf_set(folder, delays, heights=TPF_FAST):
    """fast records with pf `delays[k]` after the peak, ramp records at 80 ns. pf steps between
    two 2 ns samples, so its half-supply crossing reads 1 ns before the step."""
    for k, h in enumerate(heights):
        write_table(folder / f"pkd_fast_{k}.txt", pkd_record(h, pf_delay=delays[k]))
    for k, h in enumerate(HEIGHTS):
        write_table(folder / f"pkd_ramp_{k}.txt", pkd_record(h))


def test_peak_time_is_the_vertex_not_the_largest_sample():
    t = np.arange(0, 4e-6, 2e-9)
    v = 0.7 + semi_gauss(t, 1.5e-6, 1e-6, 0.03)
    assert peak_time(t, v) == pytest.approx(2.5e-6, abs=0.3e-9)
    # a peak 7 ns off the 2 ns grid is found within a nanosecond
    v2 = 0.7 + semi_gauss(t, 1.507e-6, 1e-6, 0.6)
    assert peak_time(t, v2) == pytest.approx(2.507e-6, abs=1e-9)


def test_tpf_figures_have_known_values_and_sign(tmp_path):
    delays = [50e-9, 70e-9, 40e-9, 40e-9, 40e-9, 40e-9, 30e-9]
    write_tpf_set(tmp_path, delays)
    f = figures(str(tmp_path), VDD)
    assert f["tpf_5fc_ns"] == pytest.approx(69.0, abs=0.5)
    assert f["tpf_100fc_ns"] == pytest.approx(29.0, abs=0.5)
    assert f["tpf_diff_ns"] == pytest.approx(40.0, abs=0.5)
    assert f["tpf_greatest_ns"] == pytest.approx(79.0, abs=0.5)   # the ramp records
    assert f["tpf_least_ns"] == pytest.approx(29.0, abs=0.5)
    # swapped: 100 fC later than 5 fC gives the difference's other sign
    for p in tmp_path.iterdir():
        p.unlink()
    write_tpf_set(tmp_path, [50e-9, 30e-9, 40e-9, 40e-9, 40e-9, 40e-9, 70e-9])
    f = figures(str(tmp_path), VDD)
    assert f["tpf_diff_ns"] == pytest.approx(-40.0, abs=0.5)
    assert f["tpf_least_ns"] == pytest.approx(29.0, abs=0.5)
    assert f["tpf_greatest_ns"] == pytest.approx(79.0, abs=0.5)


def test_pf_before_the_peak_is_negative(tmp_path):
    write_tpf_set(tmp_path, [-20e-9] * 7)
    f = figures(str(tmp_path), VDD)
    assert f["tpf_5fc_ns"] == pytest.approx(-21.0, abs=0.5)
    assert f["tpf_least_ns"] == pytest.approx(-21.0, abs=0.5)


def test_held_error_extremes_in_both_orders(tmp_path):
    for order in ((-0.002, 0.001), (0.001, -0.002)):
        for p in tmp_path.iterdir():
            p.unlink()
        for k, h in enumerate(TPF_FAST):
            err = order[0] if k == 2 else (order[1] if k == 5 else 0.0)
            write_table(tmp_path / f"pkd_fast_{k}.txt", pkd_record(h, held_err=err))
        for k, h in enumerate(HEIGHTS):
            write_table(tmp_path / f"pkd_ramp_{k}.txt", pkd_record(h))
        f = figures(str(tmp_path), VDD)
        assert f["held_err_least_mv"] == pytest.approx(-2.0, abs=0.05)
        assert f["held_err_greatest_mv"] == pytest.approx(1.0, abs=0.05)


def test_missing_5fc_record_fails(tmp_path):
    write_set(tmp_path)        # the fast set without 30 mV
    with pytest.raises(MeasureError):
        figures(str(tmp_path), VDD)


def test_peak_at_record_end_fails():
    t = np.arange(0, 2e-6, 2e-9)
    with pytest.raises(MeasureError):
        peak_time(t, t * 1.0)


def test_peak_is_read_on_the_unloaded_copy_not_on_the_kicked_input(tmp_path):
    # a 12 mV pulse whose pf comes 110 ns after the peak: the hld edge lifts vin 0.5 mV above
    # its top (as the drawn block did at ss_hot); t_pf - t_peak must still read 110 ns (109 at the
    # half-supply crossing), not about 0 from the kick
    delays = [110e-9, 70e-9, 40e-9, 40e-9, 40e-9, 40e-9, 30e-9]
    for k, h in enumerate(TPF_FAST):
        write_table(tmp_path / f"pkd_fast_{k}.txt",
                    pkd_record(h, pf_delay=delays[k], kick=0.0005 if k == 0 else 0.0))
    for k, h in enumerate(HEIGHTS):
        write_table(tmp_path / f"pkd_ramp_{k}.txt", pkd_record(h))
    f = figures(str(tmp_path), VDD)
    assert f["tpf_greatest_ns"] == pytest.approx(109.0, abs=0.5)


def test_record_without_the_unloaded_copy_fails(tmp_path):
    rec = pkd_record(0.3)
    del rec["vref"]
    write_table(tmp_path / "r.txt", rec)
    with pytest.raises(MeasureError):
        held_point(read_wrdata(str(tmp_path / "r.txt")), VDD)
