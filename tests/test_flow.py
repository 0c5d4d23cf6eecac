import json
import os
import shutil

import pytest

from measure import MeasureError
from measure.flow import STAGES, flow_figures, main

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")
WHERE = {"5_2_route.json": "logs", "6_report.json": "logs", "6_report.log": "logs",
         "5_route_drc.rpt": "reports", "6_finish.rpt": "reports", "6_final.sdc": "results"}


@pytest.fixture
def work(tmp_path):
    for name, top in WHERE.items():
        d = tmp_path / top / STAGES
        d.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(CASES, name), d / name)
    return tmp_path


def path(work, name):
    return work / WHERE[name] / STAGES / name


def edit(work, name, old, new):
    p = path(work, name)
    text = p.read_text()
    assert old in text
    p.write_text(text.replace(old, new))


def test_known_figures(work):
    f = flow_figures(str(work))
    assert f["violations"] == 2
    assert f["setup_slack_ns"] == pytest.approx(17.257)
    assert f["hold_slack_ns"] == pytest.approx(0.342126)


def test_hold_takes_the_least_path_in_either_order(work):
    # the case lists 0.40 then 0.34; swap them: the metric (0.342) must still match 0.34
    edit(work, "6_finish.rpt", "0.40   slack", "0.XX   slack")
    edit(work, "6_finish.rpt", "0.34   slack", "0.40   slack")
    edit(work, "6_finish.rpt", "0.XX   slack", "0.34   slack")
    assert flow_figures(str(work))["hold_slack_ns"] == pytest.approx(0.342126)


def test_hold_metric_against_a_larger_path_fails(work):
    # the least path is 0.34; a metric of twice that disagrees
    doc = json.loads(path(work, "6_report.json").read_text())
    doc["finish__timing__hold__ws"] = 0.684
    path(work, "6_report.json").write_text(json.dumps(doc))
    with pytest.raises(MeasureError):
        flow_figures(str(work))


def test_negative_slack_is_read_with_its_sign(work):
    doc = json.loads(path(work, "6_report.json").read_text())
    doc["finish__timing__setup__ws"] = -17.257
    path(work, "6_report.json").write_text(json.dumps(doc))
    edit(work, "6_finish.rpt", "worst slack max 17.26", "worst slack max -17.26")
    assert flow_figures(str(work))["setup_slack_ns"] == pytest.approx(-17.257)


def test_setup_disagreement_fails(work):
    edit(work, "6_finish.rpt", "worst slack max 17.26", "worst slack max 8.63")
    with pytest.raises(MeasureError):
        flow_figures(str(work))


def test_drc_count_against_report(work):
    edit(work, "5_2_route.json", '"detailedroute__route__drc_errors": 2',
         '"detailedroute__route__drc_errors": 0')
    with pytest.raises(MeasureError):
        flow_figures(str(work))
    # none listed and none counted: an empty report is zero
    path(work, "5_route_drc.rpt").write_text("")
    assert flow_figures(str(work))["violations"] == 0


@pytest.mark.parametrize("name", sorted(WHERE))
def test_missing_report_fails(work, name):
    path(work, name).unlink()
    with pytest.raises(MeasureError):
        flow_figures(str(work))


@pytest.mark.parametrize("name, old, new", [
    ("6_report.json", '"finish__timing__hold__ws"', '"finish__timing__hold__xx"'),  # a key
    ("6_finish.rpt", "finish report_checks -path_delay min", "finish something"),  # a section
    ("6_report.log", "read_liberty -corner fast", "# no fast"),                    # one corner
])
def test_garbled_reports_fail(work, name, old, new):
    edit(work, name, old, new)
    with pytest.raises(MeasureError):
        flow_figures(str(work))


def test_garbled_json_fails(work):
    path(work, "6_report.json").write_text("{ finish__timing")
    with pytest.raises(MeasureError):
        flow_figures(str(work))


def test_lost_derate_fails(work):
    edit(work, "6_final.sdc", "set_timing_derate -late 1.0500", "")
    with pytest.raises(MeasureError):
        flow_figures(str(work))
    edit(work, "6_final.sdc", "-early 0.9500", "-early 0.9000")
    with pytest.raises(MeasureError):
        flow_figures(str(work))


def test_main_prints_figures(work, capsys):
    assert main(["flow", str(work)]) == 0
    out = capsys.readouterr().out
    assert "violations = 2" in out
    assert "setup_slack_ns = 17.257" in out
    assert "hold_slack_ns = 0.342126" in out
    assert main(["flow", str(work / "nothing")]) == 1
