import shutil
import subprocess

import pytest

from measure import MeasureError
from measure.logic import (parse_bench_log, parse_reset_log, registers_from_yosys_json,
                           reset_states_svh)


def yosys_doc(cells, nets, ports=("d", "q", "clk")):
    return {"modules": {"sequencer": {
        "ports": {p: {} for p in ports},
        "cells": {f"c{i}": c for i, c in enumerate(cells)},
        "netnames": nets}}}


def test_registers_take_their_own_names_not_ports():
    # found drives the ports flag and hld too (bit 7); valid_q drives valid (bit 9)
    doc = yosys_doc(
        [{"type": "$aldff", "connections": {"Q": [12]}},
         {"type": "$aldff", "connections": {"Q": [7]}},
         {"type": "$dffe", "connections": {"Q": [9]}},
         {"type": "$mux", "connections": {"Y": [3]}}],
        {"armed": {"bits": [12]}, "flag": {"bits": [7]}, "found": {"bits": [7]},
         "hld": {"bits": [7]}, "valid": {"bits": [9]}, "valid_q": {"bits": [9]},
         "$aux$1": {"bits": [3], "hide_name": 1}},
        ports=("flag", "hld", "valid"))
    assert registers_from_yosys_json(doc) == ["armed", "found", "valid_q"]


def test_register_on_a_port_alone_keeps_the_port_name():
    doc = yosys_doc([{"type": "$adff", "connections": {"Q": [5]}}], {"q": {"bits": [5]}})
    assert registers_from_yosys_json(doc) == ["q"]


def test_no_register_fails():
    doc = yosys_doc([{"type": "$and", "connections": {"Y": [5]}}], {"y": {"bits": [5]}})
    with pytest.raises(MeasureError):
        registers_from_yosys_json(doc)


def test_garbled_json_fails():
    with pytest.raises(MeasureError):
        registers_from_yosys_json({"modules": {}})
    doc = yosys_doc([{"type": "$dff", "connections": {"Q": [8]}}], {"other": {"bits": [9]}})
    with pytest.raises(MeasureError):
        registers_from_yosys_json(doc)


def test_states_include_every_digit():
    text = reset_states_svh(["armed", "found"])
    assert "localparam int N_REGS = 2;" in text
    for r in ("armed", "found"):
        for v in ("'0", "'1", "'x"):
            assert f"force dut.{r} = {v};" in text
        assert f"release dut.{r};" in text
    # each register takes the next base-3 digit
    assert text.count("code = code / 3;") == 2


def reset_log(regs, unknowns, lines=None):
    states = 3 ** regs
    body = [f"unknown: valid = x 20 ns after RST (power-up state {i}, disc pf stop = 000)"
            for i in range(unknowns if lines is None else lines)]
    return "\n".join(body + [f"reset test done: registers {regs}, power-up states {states}, "
                             f"reads {states * 24}, unknown outputs {unknowns}"]) + "\n"


def test_reset_log_counts_unknowns():
    assert parse_reset_log(reset_log(4, 0), 4) == 0
    assert parse_reset_log(reset_log(4, 3), 4) == 3
    assert parse_reset_log(reset_log(0, 2), 0) == 2


def test_reset_log_without_closing_line_fails():
    with pytest.raises(MeasureError):
        parse_reset_log("unknown: trk = x\n", 4)
    with pytest.raises(MeasureError):
        parse_reset_log("", 0)


def test_reset_log_of_other_registers_fails():
    with pytest.raises(MeasureError):
        parse_reset_log(reset_log(3, 0), 4)


def test_reset_log_count_against_lines():
    with pytest.raises(MeasureError):
        parse_reset_log(reset_log(4, 2, lines=1), 4)


def bench_log(sequences, checks, failures, lines=None):
    body = [f"FAIL seq {i}: VALID without a found peak" for i in
            range(failures if lines is None else lines)]
    return "\n".join(body + [f"logic bench done: sequences {sequences}, checks {checks}, "
                             f"failures {failures}"]) + "\n"


def test_bench_log_counts_failures():
    assert parse_bench_log(bench_log(200, 5000, 0), 200) == 0
    assert parse_bench_log(bench_log(200, 5000, 7), 200) == 7


def test_bench_log_short_or_empty_fails():
    with pytest.raises(MeasureError):
        parse_bench_log(bench_log(150, 5000, 0), 200)
    with pytest.raises(MeasureError):
        parse_bench_log(bench_log(200, 0, 0), 200)
    with pytest.raises(MeasureError):
        parse_bench_log("FAIL seq 1\n", 200)
    with pytest.raises(MeasureError):
        parse_bench_log(bench_log(200, 5000, 2, lines=3), 200)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_reset_bench_catches_a_register_left_out_of_reset(tmp_path):
    # A two-register design whose second register has no reset: from x it stays x after RST.
    dut = tmp_path / "dut.sv"
    dut.write_text(
        "module sequencer(input logic disc, pf, stop, rst, output logic trk, hld, tac_run,"
        " clr, flag, valid);\n"
        "  logic a, b;\n"
        "  always_ff @(posedge disc or posedge rst) if (rst) a <= 0; else a <= 1;\n"
        "  always_ff @(posedge stop) b <= a;\n"
        "  assign trk = ~a; assign hld = a; assign tac_run = a; assign clr = rst;\n"
        "  assign flag = a; assign valid = b;\n"
        "endmodule\n")
    (tmp_path / "reset_states.svh").write_text(reset_states_svh(["a", "b"]))
    from measure.logic import ROOT, RESET_TB
    vvp = tmp_path / "t.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(vvp),
                    f"{ROOT}/{RESET_TB}", str(dut)], check=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                         check=True).stdout
    n = parse_reset_log(out, 2)
    # b starts at x in 3 of the 9 power-up states (x 8 input levels), and is read 5 ns into RST
    # before stop's edge in RST copies the cleared a into it: 24 unknown reads of valid
    assert n == 24
    assert "unknown: valid" in out and "unknown: trk" not in out
