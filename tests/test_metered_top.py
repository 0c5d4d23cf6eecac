import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
from metered_top import metered  # noqa: E402

TOP = """* a top
.subckt kazan_anode in out vdd vss
xa in mid b vdd vss amp
xb mid out b vdd vss amp
Cw mid vss 10f
.ends kazan_anode
.subckt other a vdd
xc a vdd vss amp
.ends other
"""


def test_each_block_gets_its_own_meter():
    text, blocks = metered(TOP)
    assert blocks == ["a", "b"]
    lines = text.splitlines()
    assert "xa in mid b vdd_a vss amp" in lines
    assert "xb mid out b vdd_b vss amp" in lines
    assert "vm_a vdd vdd_a 0" in lines and "vm_b vdd vdd_b 0" in lines
    assert lines.index("vm_b vdd vdd_b 0") < lines.index(".ends kazan_anode")
    assert "xc a vdd vss amp" in lines          # other subcircuits untouched
    assert ".subckt kazan_anode in out vdd vss" in lines


def test_garbled_tops_fail():
    with pytest.raises(ValueError):
        metered(TOP.replace("xb mid out b vdd vss amp", "xb mid vdd b vdd vss amp"))
    with pytest.raises(ValueError):
        metered(TOP.replace("xa in mid b vdd vss amp", "xa in mid b vss amp"))
    with pytest.raises(ValueError):
        metered("* nothing here\n")
