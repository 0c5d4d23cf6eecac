"""The sequencer's OpenROAD flow (flow/sequencer_flow.sh): figures from the flow's own reports.

From the flow's work folder (WORK_HOME) of design sequencer, platform sky130hd, variant base:
  violations      routing DRC violations after detailed routing: the metric
                  detailedroute__route__drc_errors (logs/.../5_2_route.json), which must agree
                  with the entries of the router's report reports/.../5_route_drc.rpt (empty
                  when there are none, but there);
  setup_slack_ns  finish__timing__setup__ws (logs/.../6_report.json), the worst over the loaded
                  corners, which must agree with reports/.../6_finish.rpt's worst slack max;
  hold_slack_ns   finish__timing__hold__ws, which must agree with the least slack of
                  6_finish.rpt's report_checks -path_delay min.
The final report's session must have read Liberty for both corners, slow and fast (its log,
logs/.../6_report.log), and the final SDC (results/.../6_final.sdc) must keep the 5% derate. A missing file, key or section, or two sources that disagree, is an error.
Usage: python3 -m measure.flow WORK_HOME
"""
import json
import os
import re
import sys

from . import MeasureError

STAGES = "sky130hd/sequencer/base"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}
RPT_DIGITS_TOL = 0.006     # the report prints slacks to 0.01 ns


def read_json(path):
    if not os.path.isfile(path):
        raise MeasureError(f"missing report {path}")
    try:
        with open(path) as f:
            return json.load(f)
    except ValueError as e:
        raise MeasureError(f"unreadable report {path}: {e}")


def read_text(path):
    if not os.path.isfile(path):
        raise MeasureError(f"missing report {path}")
    with open(path) as f:
        return f.read()


def metric(doc, key, path):
    if key not in doc:
        raise MeasureError(f"no {key} in {path}")
    try:
        return float(doc[key])
    except (TypeError, ValueError):
        raise MeasureError(f"{key} in {path} is not a number: {doc[key]!r}")


def drc_entries(text):
    """Violations listed in detailed routing's DRC report (one 'violation type:' each)."""
    return len(re.findall(r"^\s*violation type:", text, re.M))


def section(text, title):
    """The body of one section of a report_metrics report: from the line after `title` (as
    'finish TITLE', between rows of '=') to the next row of '='."""
    m = re.search(r"^finish " + re.escape(title) + r"\n-+\n(.*?)(?=^=+$|\Z)", text, re.M | re.S)
    if not m:
        raise MeasureError(f"no section '{title}' in the finish report")
    return m.group(1)


def finish_worst_setup(text):
    body = section(text, "report_worst_slack")
    m = re.search(r"^worst slack max (\S+)$", body, re.M)
    if not m:
        raise MeasureError("no 'worst slack max' in the finish report")
    return float(m.group(1))


def finish_paths(text, title):
    """(corner, slack) of each path of one report_checks section."""
    body = section(text, title)
    paths = []
    for chunk in re.split(r"^(?=Startpoint: )", body, flags=re.M)[1:]:
        c = re.search(r"^Corner: (\S+)$", chunk, re.M)
        s = re.search(r"^\s+(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)", chunk, re.M)
        if not c or not s:
            raise MeasureError(f"a path of '{title}' has no corner or no slack")
        paths.append((c.group(1), float(s.group(1))))
    if not paths:
        raise MeasureError(f"'{title}' lists no path")
    return paths


def liberty_corners(text):
    """Corners for which the final report's session read Liberty (its log's read_liberty)."""
    return set(re.findall(r"^read_liberty -corner (\S+) ", text, re.M))


def sdc_derates(text):
    found = {}
    for kind, value in re.findall(r"^set_timing_derate\s+-(early|late)\s+(\S+)\s*$", text, re.M):
        found[kind] = float(value)
    return found


def flow_figures(work):
    logs = os.path.join(work, "logs", STAGES)
    reports = os.path.join(work, "reports", STAGES)
    results = os.path.join(work, "results", STAGES)

    route_json = os.path.join(logs, "5_2_route.json")
    violations = metric(read_json(route_json), "detailedroute__route__drc_errors", route_json)
    listed = drc_entries(read_text(os.path.join(reports, "5_route_drc.rpt")))
    if listed != violations:
        raise MeasureError(f"the router counts {violations:g} DRC violations but its report "
                           f"lists {listed}")

    final_json = os.path.join(logs, "6_report.json")
    doc = read_json(final_json)
    setup = metric(doc, "finish__timing__setup__ws", final_json)
    hold = metric(doc, "finish__timing__hold__ws", final_json)

    rpt = read_text(os.path.join(reports, "6_finish.rpt"))
    if abs(finish_worst_setup(rpt) - setup) > RPT_DIGITS_TOL:
        raise MeasureError(f"setup: the finish report's worst slack {finish_worst_setup(rpt)} "
                           f"disagrees with the metric {setup}")
    hold_paths = finish_paths(rpt, "report_checks -path_delay min")
    setup_paths = finish_paths(rpt, "report_checks -path_delay max")
    if abs(min(s for _, s in hold_paths) - hold) > RPT_DIGITS_TOL:
        raise MeasureError(f"hold: the finish report's least slack "
                           f"{min(s for _, s in hold_paths)} disagrees with the metric {hold}")
    corners = liberty_corners(read_text(os.path.join(logs, "6_report.log")))
    if sorted(corners) != sorted(CORNERS):
        raise MeasureError(f"the final report's timing read Liberty for corners "
                           f"{sorted(corners)}, not {list(CORNERS)}")
    stray = {c for c, _ in hold_paths + setup_paths} - set(CORNERS)
    if stray:
        raise MeasureError(f"the finish report's paths name corners {sorted(stray)}")

    derates = sdc_derates(read_text(os.path.join(results, "6_final.sdc")))
    for kind, value in DERATE.items():
        if kind not in derates or abs(derates[kind] - value) > 1e-6:
            raise MeasureError(f"the final SDC's {kind} derate is {derates.get(kind)}, "
                               f"not {value}")
    return {"violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold,
            "setup_paths": setup_paths, "hold_paths": hold_paths}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.flow WORK_HOME", file=sys.stderr)
        return 2
    try:
        f = flow_figures(argv[1])
    except MeasureError as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    for name, paths in (("setup", f["setup_paths"]), ("hold", f["hold_paths"])):
        print(f"# {name}: worst path of each group, " +
              ", ".join(f"{s:g} ns ({c})" for c, s in paths))
    print(f"violations = {f['violations']:g}")
    print(f"setup_slack_ns = {f['setup_slack_ns']:g}")
    print(f"hold_slack_ns = {f['hold_slack_ns']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
