import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
from loop_break import BreakError, break_copy  # noqa: E402

CELL = """* amp
.subckt amp2 inp inm out vdd vss
XM1 d inm t vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt blk in out vdd vss
Xa ref in out vdd vss amp2
+ $ the amplifier
R1 in out 1meg
.ends blk
"""


def test_break_moves_one_connection_and_renames_everything():
    out = break_copy(CELL, "blk", "lp", "Xa", "in")
    assert ".subckt blk__lp in out vdd vss" in out
    assert ".subckt amp2__lp inp inm out vdd vss" in out
    assert "Xa ref in__amp out vdd vss amp2__lp" in out
    assert "R1 in out 1meg" in out                      # the network side keeps its node
    assert "Lbrk_lp in in__amp 1e9" in out and "Vinj_lp inj_lp 0 dc 0 ac 1" in out


def test_wrong_names_fail():
    with pytest.raises(BreakError):
        break_copy(CELL, "blk", "lp", "Xb", "in")
    with pytest.raises(BreakError):
        break_copy(CELL, "blk", "lp", "Xa", "nonode")
    with pytest.raises(BreakError):
        break_copy(CELL, "nocell", "lp", "Xa", "in")
