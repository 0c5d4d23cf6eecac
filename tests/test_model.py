"""Model bench (measure/model.py): the shape fit, the block figures, the parameter file and the
model's own reader, with known answers."""
import os
import shutil
import subprocess

import numpy as np
import pytest

from helpers import write_table
from measure import MeasureError
from measure.model import (PARAM_RANGES, channel_figures, delayed, fit_shape, frontend_figures,
                           held_err_pct, parse_value, pkd_figures, read_params, shape,
                           tac_figures, tau_factor, write_params)
from measure.wave import read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DT = 4e-9


def model_pulse(factor, tdel, amp, t):
    """The model's own pulse (shape, delayed), scaled to a peak of amp, on times t >= 0."""
    n = int(t[-1] / DT) + 2
    y = delayed(shape(factor, DT, n), tdel, DT)
    return amp * np.interp(t, np.arange(n) * DT, y) / np.max(y)


# ------------------------------------------------------------------ shape and fit
def test_shape_peaks_near_design():
    # design factor of code 3 at 1 us, no lag: the plan's poles at 0.92 us x 0.885 peak near
    # 0.8 us; the unit peak is the plan's 6 mV/fC less the amplifiers' share
    n = 1000
    y = shape(tau_factor(3), DT, n)
    assert 0.75e-6 < np.argmax(y) * DT < 0.87e-6
    assert 5.7e-3 < np.max(y) < 6.1e-3
    # time scales with the factor
    y2 = shape(2 * tau_factor(3), DT, 2 * n)
    assert np.argmax(y2) == pytest.approx(2 * np.argmax(y), abs=2)


def test_tau_factor_codes():
    assert tau_factor(0) == pytest.approx(0.63)
    assert tau_factor(7) == pytest.approx(0.63 * 1.3744 * 1.5393, rel=1e-4)
    assert tau_factor(3) < tau_factor(4)
    with pytest.raises(MeasureError):
        tau_factor(8)


@pytest.mark.parametrize("factor,tdel", [(0.9, 40e-9), (0.45, 80e-9)])
def test_fit_recovers_known_pulse(factor, tdel):
    t = np.arange(0, 3.5e-6, 2e-9)
    v = model_pulse(factor, tdel, 0.3, t)
    f, td, rms = fit_shape(t, v)
    assert f == pytest.approx(factor, rel=0.01)
    assert td == pytest.approx(tdel, abs=3e-9)
    assert rms < 0.002


def test_fit_tells_a_factor_of_two():
    t = np.arange(0, 5e-6, 2e-9)
    f1 = fit_shape(t, model_pulse(0.5, 40e-9, 0.3, t))[0]
    f2 = fit_shape(t, model_pulse(1.0, 40e-9, 0.3, t))[0]
    assert f2 / f1 == pytest.approx(2.0, rel=0.02)


def test_fit_fails_without_a_pulse():
    t = np.arange(0, 3e-6, 2e-9)
    with pytest.raises(MeasureError):
        fit_shape(t, np.zeros_like(t))
    with pytest.raises(MeasureError):            # a negative pulse is no pulse
        fit_shape(t, -model_pulse(0.9, 40e-9, 0.3, t))
    with pytest.raises(MeasureError):            # still rising at the end of the record
        fit_shape(t[:300], model_pulse(0.9, 40e-9, 0.3, t)[:300])


# ------------------------------------------------------------------ block figures
def frontend_record(tmp_path, gain=6e-3, factor=0.9, offset=2e-3, t_q=0.5e-6):
    t = np.arange(0, 3.8e-6, 2e-9)
    rel = np.where(t >= t_q, model_pulse(factor, 40e-9, 50 * gain,
                                         np.clip(t - t_q, 0, None)), 0.0)
    iq = np.where((t >= t_q) & (t < t_q + 2e-9), 50e-6, 0.0)
    path = tmp_path / "fe.txt"
    write_table(path, {"time": t, "vsh": 0.70 + offset + rel, "vblr": np.full_like(t, 0.70),
                       "iq": iq})
    return read_wrdata(str(path))


def test_frontend_figures_known_answer(tmp_path):
    fe = frontend_figures(frontend_record(tmp_path))
    assert fe["gain"] == pytest.approx(6e-3, rel=0.005)
    assert fe["offset"] == pytest.approx(2e-3, abs=1e-5)
    assert fe["factor"] == pytest.approx(0.9, rel=0.03)
    fe2 = frontend_figures(frontend_record(tmp_path, gain=3e-3, offset=-2e-3))
    assert fe2["gain"] == pytest.approx(3e-3, rel=0.005)
    assert fe2["offset"] == pytest.approx(-2e-3, abs=1e-5)


def pkd_record(tmp_path, held_err, pf_delay, buf_gain=0.998, buf_off=-3e-3, vdd=1.8):
    t = np.arange(0, 5e-6, 2e-9)
    t_q, amp = 0.5e-6, 0.3
    vsh = 0.70 + np.where(t >= t_q, model_pulse(0.9, 40e-9, amp,
                                                np.clip(t - t_q, 0, None)), 0.0)
    t_pk = t[np.argmax(vsh)]
    t_arm = 0.75e-6
    t_pf = t_pk + pf_delay
    vh = np.where(t < t_arm, vsh, np.maximum.accumulate(vsh))
    vh = np.where(t >= t_pf, vh + held_err, vh)
    pf = np.where(t >= t_pf, vdd, 0.0)
    trk = np.where(t < t_arm, vdd, 0.0)
    pk = buf_off + buf_gain * vh
    path = tmp_path / "pkd.txt"
    write_table(path, {"time": t, "vsh": vsh, "vh": vh, "pf": pf, "trk": trk, "pk": pk})
    return read_wrdata(str(path)), t_arm


@pytest.mark.parametrize("err,delay", [(1.5e-3, 60e-9), (-2.5e-3, 120e-9)])
def test_pkd_figures_known_answer(tmp_path, err, delay):
    w, t_arm = pkd_record(tmp_path, err, delay)
    p = pkd_figures(w, 1.8, t_arm)
    assert p["held_err"] == pytest.approx(err, abs=0.05e-3)
    assert p["pf_delay"] == pytest.approx(delay, abs=3e-9)
    assert 0 < p["pf_lag"] - p["pf_delay"] < 20e-9     # pf_raw a few ns before the peak
    assert p["buf_gain"] == pytest.approx(0.998, abs=1e-4)
    assert p["buf_offset"] == pytest.approx(-3e-3, abs=1e-4)


def test_pkd_figures_fail_without_pf(tmp_path):
    w, t_arm = pkd_record(tmp_path, 0.0, 60e-9)
    w["pf"] = np.zeros_like(w["pf"])
    with pytest.raises(MeasureError):
        pkd_figures(w, 1.8, t_arm)


def tac_record(tmp_path, slope, reset=0.715, top=1.6):
    t = np.arange(0, 9.2e-6, 5e-9)
    v = np.where(t < 1e-6, reset, np.minimum(reset + slope * (t - 1e-6), top))
    path = tmp_path / "tac.txt"
    write_table(path, {"time": t, "vtac": v, "bus": v})
    return read_wrdata(str(path))


def test_tac_figures_known_answer(tmp_path):
    for slope in (0.12e6, 0.24e6):
        f = tac_figures(tac_record(tmp_path, slope))
        assert f["slope"] == pytest.approx(slope, rel=1e-3)
        assert f["reset"] == pytest.approx(0.715, abs=1e-6)
        assert f["top"] == pytest.approx(1.6, abs=1e-6)


def test_tac_figures_fail_on_a_falling_ramp(tmp_path):
    with pytest.raises(MeasureError):
        tac_figures(tac_record(tmp_path, -0.12e6))


def channel_record(tmp_path, held, vdd=1.8):
    t = np.arange(0, 6.9e-6, 2e-9)
    t_q = 3e-6
    rel = np.where(t >= t_q, model_pulse(0.9, 40e-9, 0.3, np.clip(t - t_q, 0, None)),
                   0.0)
    vsh = 0.70 + rel
    t_pk = t[np.argmax(vsh)]
    t_arm, t_pf = t_q + 0.25e-6, t_pk + 60e-9
    trk = np.where((t >= 1e-6) & (t < t_arm), vdd, 0.0)
    trk = np.where(t < 1e-6, vdd, trk)
    pf = np.where(t >= t_pf, vdd, 0.0)
    pk = np.where(t >= t_pf, 0.70 + held, 0.70)
    stop = np.where((t >= 5.5e-6) & (t < 5.7e-6), vdd, 0.0)
    iq = np.where((t >= t_q) & (t < t_q + 2e-9), 50e-6, 0.0)
    path = tmp_path / "ch.txt"
    write_table(path, {"time": t, "vsh": vsh, "disc": pf, "trk": trk, "pf": pf, "hld": pf,
                       "pk": pk, "stop": stop, "flag": pf, "iq": iq})
    return read_wrdata(str(path)), t_pf - t_q


def test_channel_figures_known_answer(tmp_path):
    w, dt_pf = channel_record(tmp_path, 0.297)
    held, vsh_rise, t_pf = channel_figures(w, 1.8)
    assert held == pytest.approx(0.297, abs=1e-6)
    assert vsh_rise == pytest.approx(0.3, abs=1e-4)
    assert t_pf == pytest.approx(dt_pf, abs=2e-9)


# ------------------------------------------------------------------ the figure
def test_held_err_pct_is_a_magnitude_in_both_orders():
    assert held_err_pct(0.306, 0.300) == pytest.approx(1.0)
    assert held_err_pct(0.300, 0.306) == pytest.approx(1.0)
    assert held_err_pct(0.312, 0.300) == pytest.approx(2.0)


def test_held_err_pct_fails_on_no_amplitude():
    with pytest.raises(MeasureError):
        held_err_pct(float("nan"), 0.3)
    with pytest.raises(MeasureError):
        held_err_pct(0.3, 0.0)


def test_parse_value():
    lines = ["noise", "tau_code = 3", "model_held_v = 3.0e-01", "model_held_v = 2.9e-01"]
    assert parse_value(lines, "tau_code") == 3
    assert parse_value(lines, "model_held_v") == pytest.approx(0.29)
    with pytest.raises(MeasureError):
        parse_value(lines, "model_t_pf_ns")
    with pytest.raises(MeasureError):
        parse_value(["tau_code = three"], "tau_code")


# ------------------------------------------------------------------ parameter file
def design_values():
    return read_params(os.path.join(ROOT, "model", "params_design.txt"))


def test_params_round_trip(tmp_path):
    values = design_values()
    path = tmp_path / "p.txt"
    write_params(str(path), values, {k: "test" for k in values}, ["test"])
    assert read_params(str(path)) == pytest.approx(values)


def test_write_params_refuses_missing_or_out_of_range(tmp_path):
    values = design_values()
    src = {k: "test" for k in values}
    short = dict(values)
    del short["pkd_held_err_v"]
    with pytest.raises(MeasureError):
        write_params(str(tmp_path / "a.txt"), short, src, [])
    bad = dict(values, buf_gain=2.0)
    with pytest.raises(MeasureError):
        write_params(str(tmp_path / "b.txt"), bad, src, [])


GARBLED = ["missing", "no_value", "not_a_number", "unknown_name", "repeated", "out_of_range",
           "lacks_one", "two_values"]


def garbled_file(tmp_path, kind):
    """The design file with one fault of the given kind; the path (absent for 'missing')."""
    with open(os.path.join(ROOT, "model", "params_design.txt")) as f:
        lines = f.read().splitlines()
    i = next(n for n, ln in enumerate(lines) if ln.startswith("buf_gain"))
    if kind == "no_value":
        lines[i] = "buf_gain"
    elif kind == "not_a_number":
        lines[i] = "buf_gain 1.0x"
    elif kind == "unknown_name":
        lines.append("buf_gian 1.0")
    elif kind == "repeated":
        lines.append("buf_gain 1.0")
    elif kind == "out_of_range":
        lines[i] = "buf_gain 2.0"
    elif kind == "lacks_one":
        del lines[i]
    elif kind == "two_values":
        lines[i] = "buf_gain 1.0 1.0"
    path = tmp_path / f"params_{kind}.txt"
    if kind != "missing":
        path.write_text("\n".join(lines) + "\n")
    return str(path)


@pytest.mark.parametrize("kind", GARBLED)
def test_python_reader_refuses(tmp_path, kind):
    with pytest.raises(MeasureError):
        read_params(garbled_file(tmp_path, kind))


def test_python_and_model_ranges_agree():
    with open(os.path.join(ROOT, "model", "kazan_anode.sv")) as f:
        text = f.read()
    for name, (lo, hi) in PARAM_RANGES.items():
        assert f'"{name}"' in text, name


@pytest.fixture(scope="module")
def model_sim(tmp_path_factory):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed for the model's tests")
    out = tmp_path_factory.mktemp("model") / "tb.vvp"
    src = [os.path.join(ROOT, p) for p in
           ("model/kazan_anode.sv", "rtl/sequencer.sv", "model/tb_event.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(out)] + src, check=True)
    return str(out)


@pytest.mark.parametrize("kind", GARBLED)
def test_model_reader_stops(tmp_path, model_sim, kind):
    p = subprocess.run(["vvp", "-n", model_sim, f"+kazan_params={garbled_file(tmp_path, kind)}"],
                       capture_output=True, text=True, timeout=60)
    assert p.returncode != 0
    assert "FATAL" in p.stdout + p.stderr
    assert "model_held_v" not in p.stdout


def test_model_event_on_design_values(model_sim):
    p = subprocess.run(["vvp", "-n", model_sim,
                        f"+kazan_params={os.path.join(ROOT, 'model', 'params_design.txt')}"],
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    lines = p.stdout.splitlines()
    # 50 fC at 6 mV/fC with no held error and a unity buffer
    assert parse_value(lines, "model_held_v") == pytest.approx(0.300, abs=0.5e-3)
    assert parse_value(lines, "model_vsh_peak_v") == pytest.approx(0.300, abs=0.5e-3)
    assert parse_value(lines, "model_flag") == 1
    assert parse_value(lines, "model_valid") == 1
    t_pk = parse_value(lines, "model_t_peak_ns")
    assert 800 < t_pk < 1000
    # pf: the design's 50 ns after pf_raw, which comes a few ns before the peak of a 300 mV
    # pulse (I_PF / Ch over its curvature)
    assert 40 < parse_value(lines, "model_t_pf_ns") - t_pk < 50


def test_bias_lines_load_every_output_not_fed():
    from measure.model import bias_lines
    text = bias_lines(("pkd", "pkbuf"))
    lines = text.splitlines()
    assert lines[0].startswith("xbias vdd 0 b_csa b_shp") and lines[0].endswith(" bias")
    loaded = sorted(l.split()[0][3:] for l in lines[1:])
    assert loaded == sorted(["csa", "shp", "blh", "disc", "tacbuf", "tac"])
    with pytest.raises(MeasureError):
        bias_lines(("nokit",))
