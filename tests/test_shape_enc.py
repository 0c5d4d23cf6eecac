import numpy as np
import pytest

from measure import MeasureError
from measure.enc import enc_electrons, integrated_rms, Q_E
from measure.shape import peaking, pick_code, run
from helpers import semi_gauss, write_table


def _rec(tp, amp, t_q=1e-6, t_end=4e-6):
    t = np.arange(0, t_end, 2e-9)
    return {"time": t, "vsh": 0.7 + semi_gauss(t, t_q, tp, amp),
            "iq": np.where((t >= t_q) & (t < t_q + 2e-9), 1e-6, 0.0)}


def test_peaking_known_answer():
    tpk, rise = peaking(_rec(0.9e-6, 0.06))
    assert tpk == pytest.approx(900, abs=1)
    assert rise == pytest.approx(0.06, rel=1e-4)


def test_still_rising_fails():
    with pytest.raises(MeasureError):
        peaking(_rec(5e-6, 0.06))


def test_flat_record_fails():
    with pytest.raises(MeasureError):
        peaking(_rec(1e-6, 0.0))


def test_pick_code_nearest_in_both_directions():
    assert pick_code({0: 800, 1: 950, 2: 1070}) == 1
    assert pick_code({0: 1200, 1: 1080, 2: 930}) == 2
    with pytest.raises(MeasureError):
        pick_code({})


def _ramps(folder, r10=0.57, r05=0.48):
    """Ballistic-deficit records: fast rises 0.60 V at both speeds, ramps r10 and r05."""
    for tp, r in ((1, r10), (0, r05)):
        write_table(folder / f"ramp_tp{tp}_fast_q100.txt", _rec(1e-6 / (2 - tp), 0.60))
        write_table(folder / f"ramp_tp{tp}_ramp_q100.txt", _rec(1.2e-6 / (2 - tp), r))


def test_undershoot_known_answer():
    from measure.shape import undershoot
    w = _rec(0.5e-6, 0.06, t_end=4e-6)
    assert undershoot(w) == pytest.approx(0.0, abs=1e-9)          # a pulse that stays above
    t = w["time"]
    dip = np.where(t > 3.2e-6, -0.003 * np.exp(-(t - 3.2e-6) / 0.3e-6), 0.0)
    w2 = dict(w, vsh=w["vsh"] + dip)
    assert undershoot(w2) == pytest.approx(5.0, rel=0.02)         # 3 mV under a 60 mV pulse
    w3 = dict(w, vsh=w["vsh"] - dip)                               # the same bump above: none
    assert undershoot(w3) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasureError):
        undershoot(_rec(0.5e-6, 0.0, t_end=3e-6))


def test_deficits_known_answer_and_order(tmp_path):
    from measure.shape import deficits
    _ramps(tmp_path)
    out = deficits(str(tmp_path))
    assert out["deficit_10_pct"] == pytest.approx(5.0, abs=0.01)
    assert out["deficit_05_pct"] == pytest.approx(20.0, abs=0.01)
    _ramps(tmp_path, r10=0.48, r05=0.57)            # the speeds swapped: the figures swap
    out = deficits(str(tmp_path))
    assert out["deficit_10_pct"] == pytest.approx(20.0, abs=0.01)
    assert out["deficit_05_pct"] == pytest.approx(5.0, abs=0.01)
    (tmp_path / "ramp_tp0_ramp_q100.txt").unlink()
    with pytest.raises(MeasureError):
        deficits(str(tmp_path))
    (tmp_path / "ramp_tp0_ramp_q100.txt").write_text("time vsh iq\n0 0.7 0\n")
    with pytest.raises(MeasureError):
        deficits(str(tmp_path))


def test_run_reports_code_and_times(tmp_path):
    _ramps(tmp_path)
    for code in range(8):
        f = 0.7 * 1.105 ** code
        write_table(tmp_path / f"shape_tp1_c{code}_q10.txt", _rec(0.98e-6 * f / 0.95, 0.06))
        write_table(tmp_path / f"shape_tp0_c{code}_q10.txt", _rec(0.49e-6 * f / 0.95, 0.06))
    out = run(str(tmp_path))
    assert out["deficit_05_pct"] == pytest.approx(20.0, abs=0.01)
    assert out["undershoot_10_pct"] == pytest.approx(0.0, abs=1e-6)
    assert out["tpeak_10_ns"] == pytest.approx(1000, abs=60)
    assert out["tpeak_05_ns"] == pytest.approx(out["tpeak_10_ns"] / 2, abs=2)
    assert out["g_tp1_c3_mv_per_fc"] == pytest.approx(6.0, rel=1e-3)


def test_integrated_rms_white_noise():
    f = np.logspace(3, 8, 501)
    s = np.full_like(f, 1e-8)          # 10 nV/sqrt(Hz)
    assert integrated_rms(f, s) == pytest.approx(1e-8 * np.sqrt(1e8 - 1e3), rel=1e-6)


def test_integrated_rms_bad_spectra():
    f = np.logspace(3, 7, 101)
    with pytest.raises(MeasureError):
        integrated_rms(f, np.ones_like(f))          # does not reach 100 MHz
    f = np.logspace(3, 8, 101)
    with pytest.raises(MeasureError):
        integrated_rms(f, -np.ones_like(f))
    with pytest.raises(MeasureError):
        integrated_rms(f[::-1], np.ones_like(f))


def test_enc_known_answer():
    # 6 mV/fC is 0.961 uV per electron; 300 uV rms is 312 e.
    rise = 0.06          # 10 fC
    assert enc_electrons(300e-6, rise, 10.0) == pytest.approx(300e-6 / (0.006e15 * Q_E), rel=1e-9)
    assert enc_electrons(300e-6, rise, 10.0) == pytest.approx(312.1, abs=0.2)
    with pytest.raises(MeasureError):
        enc_electrons(1e-4, -0.06, 10.0)


def test_enc_run_on_records(tmp_path):
    from measure.enc import run
    f = np.logspace(3, 8, 251)
    write_table(tmp_path / "noise_spectrum.txt",
                {"frequency": f, "onoise_spectrum": np.full_like(f, 1e-8)})
    write_table(tmp_path / "noise_cal_q010.txt", _rec(1e-6, 0.06, t_end=3e-6))
    with pytest.raises(MeasureError):                    # no parts file: no figures
        run(str(tmp_path))
    _parts_raw(tmp_path)
    with pytest.raises(MeasureError):                    # no ramp record: no figures
        run(str(tmp_path))
    write_table(tmp_path / "noise_ramp_q010.txt", _rec(1e-6, 0.057, t_end=3e-6))
    out = run(str(tmp_path))
    expect = 1e-8 * np.sqrt(1e8 - 1e3) / (0.006e15 * Q_E)
    assert out["enc_e"] == pytest.approx(expect, rel=1e-3)
    assert out["enc_ramp_e"] == pytest.approx(expect * 0.06 / 0.057, rel=1e-3)
    assert out["cal_gain_ramp_mv_per_fc"] == pytest.approx(5.7, rel=1e-3)
    assert out["enc_shaper_e"] == pytest.approx(expect * 6e-5 / np.sqrt(72e-10), rel=1e-3)
    (tmp_path / "noise_spectrum.txt").write_text("time onoise_spectrum\n1 2\n2 3\n3 4\n")
    with pytest.raises(MeasureError):
        run(str(tmp_path))


def test_a_flat_record_leaves_out_only_what_needs_it(tmp_path):
    _ramps(tmp_path)
    for code in range(8):
        f = 0.7 * 1.105 ** code
        write_table(tmp_path / f"shape_tp1_c{code}_q10.txt", _rec(0.98e-6 * f / 0.95, 0.06))
        amp = 0.0 if code == 3 else 0.06
        write_table(tmp_path / f"shape_tp0_c{code}_q10.txt", _rec(0.49e-6 * f / 0.95, amp))
    out = run(str(tmp_path))
    assert out["tau_code"] == 3 and "tpeak_10_ns" in out
    assert "tpeak_05_ns" not in out and "gain_spread_pct" not in out


# A known answer typed in ngspice's ASCII raw form (integrated noise of a few named generators),
# written to a temporary folder by each test that reads it.
NOISE_PARTS_RAW = """Title: * noise parts, a known answer
Date: none
Plotname: Integrated Noise
Flags: real
No. Variables: 12
No. Points: 1
Variables:
	0	v(onoise_total)	voltage
	1	v(onoise_total.m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8)	voltage
	2	v(onoise_total.m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8.id)	voltage
	3	v(onoise_total.m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8.1overf)	voltage
	4	v(onoise_total.m.xdut.xcsa.xmf1.msky130_fd_pr__pfet_01v8_lvt.id)	voltage
	5	v(onoise_total.m.xdut.xcsa.xmf2.msky130_fd_pr__pfet_01v8_lvt.id)	voltage
	6	v(onoise_total.m.xdut.xcsa.xm3.msky130_fd_pr__nfet_01v8.id)	voltage
	7	v(onoise_total.m.xdut.xshp.xa1.xm1.msky130_fd_pr__pfet_01v8_lvt.id)	voltage
	8	v(onoise_total_rsh)	voltage
	9	v(onoise_total_rsh_thermal)	voltage
	10	v(onoise_total_rblr_thermal)	voltage
	11	i(inoise_total)	current
Values:
 0	8.485281374e-05
	5.000000000e-05
	3.000000000e-05
	4.000000000e-05
	1.000000000e-05
	1.000000000e-05
	2.000000000e-05
	6.000000000e-05
	2.000000000e-05
	2.000000000e-05
	1.000000000e-05
	1.000000000e-14
"""


def _parts_raw(folder):
    path = folder / "noise_parts.raw"
    path.write_text(NOISE_PARTS_RAW)
    return str(path)


def test_noise_parts_known_answer(tmp_path):
    from measure.enc import noise_parts, read_ascii_raw
    p = noise_parts(read_ascii_raw(_parts_raw(tmp_path)))
    tot = np.sqrt(72e-10)
    assert p["enc_m1_e"] == pytest.approx(5e-5 / tot, rel=1e-6)          # id and 1/f, not the parent
    assert p["enc_reset_e"] == pytest.approx(np.sqrt(2e-10) / tot, rel=1e-6)
    assert p["enc_fold_e"] == pytest.approx(2e-5 / tot, rel=1e-6)
    assert p["enc_shaper_e"] == pytest.approx(6e-5 / tot, rel=1e-6)
    assert p["enc_leak_e"] == pytest.approx(2e-5 / tot, rel=1e-6)
    assert p["enc_bench_e"] == pytest.approx(1e-5 / tot, rel=1e-6)
    assert p["enc_blh_e"] == 0 and p["enc_bias_e"] == 0
    assert sum(v ** 2 for v in p.values()) == pytest.approx(1.0, rel=1e-9)


def test_noise_parts_follow_their_generators(tmp_path):
    # the input device's and the shaper's values swapped: the parts swap with them
    from measure.enc import noise_parts, read_ascii_raw
    text = NOISE_PARTS_RAW
    text = text.replace("3.000000000e-05", "X").replace("6.000000000e-05", "3.000000000e-05")
    text = text.replace("X", "6.000000000e-05").replace("5.000000000e-05", "6.708203932e-05")
    (tmp_path / "p.raw").write_text(text)
    p = noise_parts(read_ascii_raw(str(tmp_path / "p.raw")))
    tot = np.sqrt(72e-10)
    assert p["enc_m1_e"] == pytest.approx(np.sqrt(52e-10) / tot, rel=1e-6)
    assert p["enc_shaper_e"] == pytest.approx(3e-5 / tot, rel=1e-6)


def test_noise_parts_bad_inputs(tmp_path):
    from measure.enc import noise_parts, read_ascii_raw
    with pytest.raises(MeasureError):
        read_ascii_raw(str(tmp_path / "missing.raw"))
    text = NOISE_PARTS_RAW
    (tmp_path / "cut.raw").write_text(text[: text.index("Values:") + 20])
    with pytest.raises(MeasureError):
        read_ascii_raw(str(tmp_path / "cut.raw"))
    (tmp_path / "garbled.raw").write_text(text.replace("No. Variables: 12", "No. Variables: x"))
    with pytest.raises(MeasureError):
        read_ascii_raw(str(tmp_path / "garbled.raw"))
    v = read_ascii_raw(_parts_raw(tmp_path))
    bad = dict(v)
    bad["v(onoise_total)"] *= 1.05                       # parts no longer add up to the total
    with pytest.raises(MeasureError):
        noise_parts(bad)
    no_mf = {k: x for k, x in v.items() if ".xmf" not in k}
    no_mf["v(onoise_total)"] = np.sqrt(70e-10)
    with pytest.raises(MeasureError):                    # a named part with no generator
        noise_parts(no_mf)
    with pytest.raises(MeasureError):
        noise_parts({"v(onoise_total)": 1e-5})
