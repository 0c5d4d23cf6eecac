import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
from netlist_cells import NetlistError, to_spice  # noqa: E402

KIT = """
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""

MAPPED = """
module seq(clk, rst_n, q);
  input clk; wire clk; input rst_n; wire rst_n; output q; wire q; wire one;
  sky130_fd_sc_hd__dfrtp_1 _1_ ( .Q(q), .D(one), .CLK(clk), .RESET_B(rst_n) );
  sky130_fd_sc_hd__conb_1 _2_ ( .HI(one) );
endmodule
"""


def test_pins_follow_the_kit_order_not_the_verilog_order():
    out = to_spice(MAPPED, KIT)
    assert ".subckt seq clk rst_n q vdd vss" in out
    assert "x1 clk one rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1" in out
    assert "x2 vss vss vdd vdd one nc_2_LO sky130_fd_sc_hd__conb_1" in out


def test_constants_assigns_and_unknown_cells_fail():
    with pytest.raises(NetlistError):
        to_spice(MAPPED.replace(".D(one)", ".D(1'h1)"), KIT)
    with pytest.raises(NetlistError):
        to_spice(MAPPED.replace("endmodule", "assign q = clk;\nendmodule"), KIT)
    with pytest.raises(NetlistError):
        to_spice(MAPPED.replace("conb_1 _2_", "conb_2 _2_"), KIT)
    with pytest.raises(NetlistError):
        to_spice("garbage", KIT)
