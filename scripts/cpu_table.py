#!/usr/bin/env python3
"""Each bench's time at each corner, from the run folders that `signoff run` leaves.

Every run is one single-threaded ngspice process (a command bench: one Python process driving
its simulations one after another), and signoff starts no more runs than there are cores, so a
run's elapsed time stands for its CPU time. A run's elapsed time is read as the span of its
folder's file times: the deck and cell netlist are written as it starts, the log and the
records as it goes, the post script's log last. A run that signoff stopped at its time limit
leaves no such trace; the run's report.json names it ("at CORNER, ngspice had not finished after
N minutes; see .../spec/BENCH/CORNER/run.log"), and the table gives it N minutes, marked as a
time-out. A folder with fewer than two files, a bench with no run folder, or a missing report is
an error: the table is never made from part of a run.

Usage: python3 scripts/cpu_table.py SPEC_DIR [TITLE] > doc/cpu_time.md
  SPEC_DIR  build/signoff/kazan_anode/spec of a whole `signoff run` (report.json beside it)
"""
import json
import os
import re
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


class TableError(Exception):
    pass


def run_seconds(folder):
    times = [os.path.getmtime(os.path.join(folder, f)) for f in os.listdir(folder)
             if os.path.isfile(os.path.join(folder, f))]
    if len(times) < 2:
        raise TableError(f"{folder}: fewer than two files, not a whole run")
    return max(times) - min(times)


TIMEOUT = re.compile(r"at (\w+), ngspice had not finished after (\d+) minutes.*?"
                     r"spec/(\w+)/(\w+)/run\.log")


def timeouts(report_path):
    """{(bench, corner): seconds} of the runs that the report says were stopped at their limit."""
    if not os.path.exists(report_path):
        raise TableError(f"no report {report_path}")
    try:
        with open(report_path) as f:
            text = json.dumps(json.load(f))
    except ValueError as e:
        raise TableError(f"{report_path}: not JSON ({e})")
    out = {}
    for corner, minutes, bench, folder in TIMEOUT.findall(text):
        if folder != corner:
            raise TableError(f"{report_path}: a time-out at {corner} names the folder {folder}")
        out[(bench, corner)] = 60.0 * float(minutes)
    return out


# after the corner: a row's own settings (_NAME_VALUE, e.g. _vdd_1.7), then a sample number
RUN_REST = re.compile(r"(?:_[a-z]+_-?[0-9][0-9.e+-]*)*(?:_sample_\d+)?")


def run_corner(run):
    """The corner of a run folder: CORNER, CORNER_sample_N, or CORNER_NAME_VALUE (a row that sets
    a parameter, such as ff_hot_vdd_1.7); None for any other name."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if (run == corner or run.startswith(corner + "_")) and \
                RUN_REST.fullmatch(run[len(corner):]):
            return corner
    return None


def bench_table(spec_dir):
    """({bench: {corner: seconds}}, {(bench, corner)} stopped at the limit); a command bench's
    samples (CORNER_sample_N) and a row's runs at its own setting (CORNER_NAME_VALUE) add up at
    their corner."""
    if not os.path.isdir(spec_dir):
        raise TableError(f"no run folder {spec_dir}")
    stopped = timeouts(os.path.join(os.path.dirname(os.path.abspath(spec_dir)), "report.json"))
    out = {}
    for bench in sorted(os.listdir(spec_dir)):
        bdir = os.path.join(spec_dir, bench)
        if not os.path.isdir(bdir):
            continue
        row = {}
        for run in sorted(os.listdir(bdir)):
            corner = run_corner(run)
            if corner is None:
                raise TableError(f"{bdir}/{run}: not a run at one of {CORNERS}")
            if (bench, run) in stopped:
                row[corner] = row.get(corner, 0.0) + stopped[(bench, run)]
            else:
                row[corner] = row.get(corner, 0.0) + run_seconds(os.path.join(bdir, run))
        if not row:
            raise TableError(f"{bdir}: no run folders")
        out[bench] = row
    if not out:
        raise TableError(f"{spec_dir}: no benches")
    return out, set(stopped)


def markdown(table, stopped, title):
    lines = [f"| bench | {' | '.join(CORNERS)} | all corners |",
             "|---|" + "---:|" * (len(CORNERS) + 1)]
    total = {c: 0.0 for c in CORNERS}
    for bench, row in table.items():
        cells = []
        for c in CORNERS:
            if c in row:
                cells.append(f"{row[c] / 60:.1f}" + (" (time-out)" if (bench, c) in stopped
                                                      else ""))
                total[c] += row[c]
            else:
                cells.append("-")
        lines.append(f"| {bench} | {' | '.join(cells)} | {sum(row.values()) / 60:.1f} |")
    lines.append(f"| **all benches** | {' | '.join(f'{total[c] / 60:.1f}' for c in CORNERS)} | "
                 f"{sum(total.values()) / 60:.1f} |")
    head = [f"# CPU time of each bench at each corner", "",
            "Generated by scripts/cpu_table.py from the run folders of " + title + ".",
            "Minutes of one single-threaded process a run (elapsed time of its run folder; no",
            "more runs than cores at once); a command bench's mismatch samples, and a row's runs",
            "at its own supply or temperature (such as ff_hot at 1.7 V), are added up at their corner;",
            "\"-\" is a corner at which the bench does not run; \"(time-out)\" a run that signoff",
            "stopped at its time limit, counted at that limit.", ""]
    return "\n".join(head + lines) + "\n"


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        table, stopped = bench_table(argv[1])
    except (TableError, OSError) as e:
        print(f"cpu_table: {e}", file=sys.stderr)
        return 1
    print(markdown(table, stopped, argv[2] if len(argv) > 2 else argv[1]), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
