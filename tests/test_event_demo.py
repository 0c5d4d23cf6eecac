import numpy as np
import pytest

from measure import MeasureError
from measure.event_demo import run
from helpers import write_table

VDD = 1.8


def record(path, name, held, t_pf, t_stop, slope=0.12e6, t_q=3e-6):
    """One event: charge at t_q, pf at t_pf, PK_OUT steps by held at pf, the TAC ramps from pf
    at slope (V/s) until STOP."""
    t = np.arange(0, 7e-6 + 1e-12, 2e-9)
    iq = np.where((t >= t_q) & (t < t_q + 0.5e-6), 1e-7, 0.0)
    pf = np.where(t >= t_pf, VDD, 0.0)
    stop = np.where((t >= t_stop) & (t < t_stop + 0.2e-6), VDD, 0.0)
    pk = np.where(t >= t_pf, 0.7 + held, 0.7)
    tac = 0.72 + slope * np.clip(np.minimum(t, t_stop) - t_pf, 0, None)
    write_table(path / f"{name}.txt", {"time": t, "vsh": pk, "trk": VDD - pf, "pf": pf,
                                       "pk": pk, "tac": tac, "stop": stop, "iq": iq})


def test_fast_and_ramp_figures(tmp_path):
    record(tmp_path, "ev_fast_1", 0.300, 4.0e-6, 5.5e-6)
    record(tmp_path, "ev_fast_2", 0.300, 4.0e-6, 6.5e-6)
    record(tmp_path, "ev_ramp_1", 0.280, 4.1e-6, 5.5e-6)
    record(tmp_path, "ev_ramp_2", 0.280, 4.1e-6, 6.5e-6)
    out = run(str(tmp_path), VDD)
    assert out["held_mv"] == pytest.approx(300.0, abs=0.5)
    assert out["held_ramp_mv"] == pytest.approx(280.0, abs=0.5)
    assert out["held_fc_nominal"] == pytest.approx(50.0, abs=0.1)
    assert out["t_event_ns"] == pytest.approx(1000.0, abs=3)
    assert out["t_event_ramp_ns"] == pytest.approx(1100.0, abs=3)
    assert out["tac_slope_ramp_v_per_us"] == pytest.approx(0.12, rel=0.01)


def test_missing_ramp_record_fails(tmp_path):
    record(tmp_path, "ev_fast_1", 0.300, 4.0e-6, 5.5e-6)
    record(tmp_path, "ev_fast_2", 0.300, 4.0e-6, 6.5e-6)
    record(tmp_path, "ev_ramp_1", 0.280, 4.1e-6, 5.5e-6)
    with pytest.raises(MeasureError):
        run(str(tmp_path), VDD)
