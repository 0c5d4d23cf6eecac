import importlib.util
import json
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
spec = importlib.util.spec_from_file_location(
    "cpu_table", os.path.join(HERE, "..", "scripts", "cpu_table.py"))
cpu_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_table)


def make_run(folder, start, seconds, files=("run.sp", "run.log")):
    os.makedirs(folder, exist_ok=True)
    for k, name in enumerate(files):
        path = os.path.join(folder, name)
        with open(path, "w") as f:
            f.write("x\n")
        t = start if k == 0 else start + seconds
        os.utime(path, (t, t))


def make_report(top, text=""):
    with open(os.path.join(top, "report.json"), "w") as f:
        json.dump({"checks": {"spec": {"items": [{"text": text}]}}}, f)


def make_spec(tmp_path, runs, text=""):
    """A run's spec folder: runs is [(bench, run folder, start, seconds)]; report text `text`."""
    top = tmp_path / "kazan_anode"
    s = top / "spec"
    for bench, run, start, seconds in runs:
        make_run(str(s / bench / run), start, seconds)
    make_report(str(top), text)
    return str(s)


def test_known_times_and_samples_add_up(tmp_path):
    s = make_spec(tmp_path, [("function", "tt", 1000, 600), ("function", "ss_cold", 1000, 900),
                             ("threshold", "tt_sample_1", 1000, 60),
                             ("threshold", "tt_sample_2", 5000, 120)])
    table, stopped = cpu_table.bench_table(s)
    assert table["function"] == {"tt": 600, "ss_cold": 900}
    assert table["threshold"] == {"tt": 180}
    assert not stopped
    md = cpu_table.markdown(table, stopped, "a test")
    assert "| function | 10.0 | 15.0 | - | - | - | 25.0 |" in md
    assert "| threshold | 3.0 | - |" in md


def test_a_rows_own_setting_adds_to_its_corner(tmp_path):
    s = make_spec(tmp_path, [("stab", "ff_hot", 1000, 60), ("stab", "ff_hot_vdd_1.7", 2000, 30),
                             ("stab", "ss_cold", 1000, 45)])
    table, _ = cpu_table.bench_table(s)
    assert table["stab"] == {"ff_hot": 90, "ss_cold": 45}
    assert cpu_table.run_corner("ss_cold_temp_-20") == "ss_cold"
    assert cpu_table.run_corner("tt_sample_3") == "tt"
    for bad in ("ff_hot_vdd", "ff_hotter", "xx_vdd_1.7", "tt_vdd_1.7_x"):
        assert cpu_table.run_corner(bad) is None


def test_a_run_stopped_at_its_limit_counts_at_the_limit(tmp_path):
    # the ss_cold run was killed (its files say nothing); its row's run at 1.7 V adds to it
    s = make_spec(tmp_path, [("stab", "tt", 1000, 700), ("stab", "ss_cold", 1000, 100),
                             ("stab", "ss_cold_vdd_1.7", 3000, 50)],
                  "1 of 5 runs gave no value: at ss_cold, ngspice had not finished after "
                  "30 minutes (patience = 3 triples every time-out); see "
                  "build/signoff/kazan_anode/spec/stab/ss_cold/run.log")
    table, stopped = cpu_table.bench_table(s)
    assert table["stab"] == {"tt": 700, "ss_cold": 1850}
    assert ("stab", "ss_cold") in stopped
    assert "30.8 (time-out)" in cpu_table.markdown(table, stopped, "a test")


def test_missing_or_garbled_input_fails(tmp_path):
    top = tmp_path / "kazan_anode"
    s = top / "spec"
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_table(str(s))                     # no run folder
    make_run(str(s / "function" / "tt"), 1000, 600)
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_table(str(s))                     # no report
    (top / "report.json").write_text("{not json")
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_table(str(s))                     # garbled report
    make_report(str(top))
    make_run(str(s / "inl" / "tt"), 1000, 10, files=("run.sp",))
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_table(str(s))                     # a folder that is not a whole run
    (s / "inl" / "tt" / "run.sp").unlink()
    (s / "inl" / "tt").rmdir()
    make_run(str(s / "inl" / "xx_warm"), 1000, 10)
    with pytest.raises(cpu_table.TableError):
        cpu_table.bench_table(str(s))                     # a corner the specification lacks
