import pytest

from measure.loop_break import BreakError, break_copy, read_breaks, used_by, subckts

CELL = """* amp
.subckt amp2 inp inm out vdd vss
XM1 d inm t vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt other a b
R1 a b 1k
.ends other
.subckt blk in out vdd vss
Xa ref in out vdd vss amp2
+ $ the amplifier
R1 in out 1meg
.ends blk
"""


def test_break_moves_one_connection_and_renames_what_the_block_uses():
    out = break_copy(CELL, "blk", "lp", "Xa", "in")
    assert ".subckt blk__lp in out vdd vss" in out
    assert ".subckt amp2__lp inp inm out vdd vss" in out
    assert "Xa ref in__amp out vdd vss amp2__lp" in out
    assert "R1 in out 1meg" in out                      # the network side keeps its node
    assert "Lbrk_lp in in__amp 1e9" in out and "Vinj_lp inj_lp 0 dc 0 ac 1" in out
    assert "other" not in out                           # not used by blk: not copied
    assert used_by(subckts(CELL), "blk") == ["amp2", "blk"]


def test_acground_holds_the_named_net():
    out = break_copy(CELL, "blk", "lp", "Xa", "in", acground="out")
    assert "Cacg_lp out 0 1" in out


def test_wrong_names_fail():
    with pytest.raises(BreakError):
        break_copy(CELL, "blk", "lp", "Xb", "in")
    with pytest.raises(BreakError):
        break_copy(CELL, "blk", "lp", "Xa", "nonode")
    with pytest.raises(BreakError):
        break_copy(CELL, "nocell", "lp", "Xa", "in")
    with pytest.raises(BreakError):
        break_copy(CELL.replace(".ends blk", ""), "blk", "lp", "Xa", "in")


def test_break_list_reads_rows_and_refuses_garble():
    text = "# comment\nrowa  l1 blk Xa in   # note\nrowb l2 blk Xa in acground=out\n"
    b = read_breaks(text)
    assert [x["row"] for x in b] == ["rowa", "rowb"] and b[1]["acground"] == "out"
    assert b[0]["acground"] is None and b[0]["instance"] == "Xa"
    for bad in ["rowa l1 blk Xa\n", "rowa l1 blk Xa in extra\n", "Row l1 blk Xa in\n",
                "rowa l1 blk Xa in\nrowb l1 blk Xa in\n", "# nothing\n"]:
        with pytest.raises(BreakError):
            read_breaks(bad)
