import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_plots as dp  # noqa: E402
from measure import MeasureError  # noqa: E402
from helpers import write_table  # noqa: E402


def test_figures_reads_name_number_lines(tmp_path):
    p = tmp_path / "post.log"
    p.write_text("enc_e = 287.5\nnot a figure\n  tau_code = 3\nenc_m1_e=-1.5e2\n")
    assert dp.figures(str(p)) == {"enc_e": 287.5, "tau_code": 3.0, "enc_m1_e": -150.0}


def test_missing_figures_or_folders_fail(tmp_path):
    with pytest.raises(MeasureError):
        dp.figures(str(tmp_path / "post.log"))
    with pytest.raises(MeasureError):
        dp.corner_dirs(str(tmp_path), "noise")


def inl_record(path, q, amp):
    """A held event: charge at 1 us, pf at 2 us, PK_OUT steps by amp at pf."""
    t = np.arange(0, 6e-6 + 1e-12, 2e-9)
    iq = np.where((t >= 1e-6) & (t < 1.5e-6), 1e-9, 0.0)
    pf = np.where(t >= 2e-6, 1.8, 0.0)
    stop = np.where((t >= 3e-6) & (t < 3.2e-6), 1.8, 0.0)
    pk = np.where(t >= 2e-6, 0.7 + amp, 0.7)
    write_table(path / f"inl_fast_q{q:03d}.txt", {"time": t, "iq": iq, "pf": pf, "stop": stop,
                                                  "pk": pk, "trk": 1.8 - pf})


def test_inl_residuals_known_bump(tmp_path):
    # 6 mV/fC with 1.2 mV (0.2% of 600 mV) added at 20 fC
    for q in (2, 10, 20, 50, 100):
        inl_record(tmp_path, q, 6e-3 * q + (1.2e-3 if q == 20 else 0.0))
    q, r = dp.inl_residuals(str(tmp_path), 1.8, "fast")
    assert list(q) == [2, 10, 20, 50, 100]
    assert r[2] == pytest.approx(max(r), abs=1e-9) and 0.15 < r[2] < 0.2
    with pytest.raises(MeasureError):
        dp.inl_residuals(str(tmp_path), 1.8, "ramp")
