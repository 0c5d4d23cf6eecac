import numpy as np
import pytest

from measure import MeasureError
from measure.margin import (HELD_AFTER, Q_AT, REST_AT, read_list, resolve, run, vectors,
                            write_map)
from helpers import semi_gauss, step, write_table

VDD = 1.8

TOP = """.subckt kazan_anode in out vdd vss
xamp in out vdd vss amp
xdrawn in out vdd vss drawn
.ends kazan_anode
"""

# a block simulated from its schematic, with a sub-block
NETLIST_SCH = """.subckt amp_stage a y vdd vss
XM5 y a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1
.ends amp_stage
.subckt amp in out vdd vss
XMt t in vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 $ a comment with w=9
xa1 t out vdd vss amp_stage
.ends amp
"""

# the drawn block's schematic, and its extraction: Mt as two fingers, one with drain and
# source swapped, and a dummy
DRAWN_SCH = """.subckt drawn in out vdd vss
XMt tail in vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 $ tail
XMh out tail vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
.ends drawn
"""
DRAWN_EXT = """.subckt drawn in out vdd vss
X0 tail in vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=4 l=2
X1 vss in tail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=4 l=2
X2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=1 l=2
X3 out tail vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.5
.ends drawn
"""


def schematic(cell):
    return DRAWN_SCH if cell == "drawn" else NETLIST_SCH


def test_read_list_and_its_faults():
    text = "# c\nxamp RPH XMt xa1.XM5 : the amplifier\n\nxdrawn R XMh : hold device\n"
    g = read_list(text)
    assert [x["instance"] for x in g] == ["xamp", "xdrawn"]
    assert g[0]["devices"] == ["XMt", "xa1.XM5"] and g[1]["states"] == "R"
    for bad in ("xamp RPH XMt\n",                      # no reason
                "xamp RX XMt : r\n",                   # unknown state
                "xamp RPH : r\n",                      # no device
                "xamp RPH XMt XMt : r\n",              # listed twice
                "amp RPH XMt : r\n",                   # not an instance
                "# only a comment\n"):
        with pytest.raises(MeasureError):
            read_list(bad)


def test_resolve_by_name_and_by_nets():
    groups = read_list("xamp RPH XMt xa1.XM5 : a\nxdrawn RP XMt XMh : b\n")
    devs = {lab: (st, f) for lab, st, f, _ in resolve(groups, TOP, NETLIST_SCH + DRAWN_EXT,
                                                        schematic)}
    kinds = {lab: k for lab, _, _, k in resolve(groups, TOP, NETLIST_SCH + DRAWN_EXT, schematic)}
    assert kinds == {"xamp.XMt": "sch", "xamp.xa1.XM5": "sch", "xdrawn.XMt": "ext",
                     "xdrawn.XMh": "ext"}
    assert devs["xamp.XMt"] == ("RPH", [("xdut.xamp.xmt", "sky130_fd_pr__nfet_01v8", 1)])
    assert devs["xamp.xa1.XM5"][1] == [("xdut.xamp.xa1.xm5", "sky130_fd_pr__pfet_01v8", 1)]
    # the drawn tail: two fingers, the second drawn with drain and source swapped; no dummy
    assert devs["xdrawn.XMt"] == ("RP", [("xdut.xdrawn.x0", "sky130_fd_pr__nfet_01v8_lvt", 1),
                                         ("xdut.xdrawn.x1", "sky130_fd_pr__nfet_01v8_lvt", -1)])
    assert devs["xdrawn.XMh"][1] == [("xdut.xdrawn.x3", "sky130_fd_pr__pfet_01v8", 1)]
    a, b = vectors("xdut.xdrawn.x3", "sky130_fd_pr__pfet_01v8")
    assert a == "@m.xdut.xdrawn.x3.msky130_fd_pr__pfet_01v8[vds]" and b.endswith("[vdsat]")


def test_resolve_faults():
    net = NETLIST_SCH + DRAWN_EXT
    with pytest.raises(MeasureError):            # no such device
        resolve(read_list("xamp R XMq : a\n"), TOP, net, schematic)
    with pytest.raises(MeasureError):            # no such instance
        resolve(read_list("xnone R XMt : a\n"), TOP, net, schematic)
    with pytest.raises(MeasureError):            # a finger missing: widths add to 4, not 8
        resolve(read_list("xdrawn R XMt : a\n"), TOP,
                NETLIST_SCH + DRAWN_EXT.replace("X1 vss in tail", "X1 vss in tail2"), schematic)
    with pytest.raises(MeasureError):            # two schematic devices on the same nets
        twin = DRAWN_SCH.replace(".ends", "XMt2 tail in vss vss sky130_fd_pr__nfet_01v8_lvt "
                                          "w=1 l=2\n.ends")
        resolve(read_list("xdrawn R XMt : a\n"), TOP, net, lambda c: twin)


# ---- the measurement on synthetic records ----

def fs_nodes(t, t_pk=Q_AT + 1.0e-6, amp=0.6, arm=True, hold=True):
    vsh = 0.70 + semi_gauss(t, Q_AT, t_pk - Q_AT, amp)
    t_arm = Q_AT + 0.3e-6
    trk = VDD * (1 - step(t, t_arm, 0, 1)) if arm else np.full_like(t, VDD)
    hld = step(t, t_pk + 20e-9, 0, VDD) if hold else np.zeros_like(t)
    pf = hld.copy()
    disc = VDD * (step(t, t_arm, 0, 1) - step(t, t_pk + 0.5e-6, 0, 1))
    return {"time": t, "vsh": vsh, "trk": trk, "hld": hld, "pf": pf, "disc": disc}


def rest_nodes(t):
    z = np.zeros_like(t)
    return {"time": t, "vsh": z + 0.70, "trk": z + VDD, "hld": z, "pf": z, "disc": z}


def write_case(folder, margins, orient=None, fs_kw=None, drop=None, drawn=()):
    """Records whose devices read the given margins (V) in each state: margins[label] =
    {state: margin}; Vdsat 0.1 V throughout. States: rest0, rest1, peak, held."""
    orient = orient or {}
    t_fs = np.arange(0, 3.6e-6 + 1e-12, 10e-9)
    t_r = np.arange(0, REST_AT + 20e-9 + 1e-12, 10e-9)
    nodes = fs_nodes(t_fs, **(fs_kw or {}))
    t_pk = Q_AT + 1.0e-6 if not fs_kw or "t_pk" not in fs_kw else fs_kw["t_pk"]
    t_held = t_pk + 20e-9 + HELD_AFTER
    devices = []
    cols_fs, cols_r = {"time": t_fs}, {"time": t_r}
    for k, (label, m) in enumerate(margins.items()):
        path, model = f"xdut.x{k}", "sky130_fd_pr__nfet_01v8"
        o = orient.get(label, 1)
        devices.append((label, "RPH", [(path, model, o)], "ext" if label in drawn else "sch"))
        vds_n, vdsat_n = vectors(path, model)
        # piecewise: rest1 value before the charge, peak value around the peak, held after
        vds = np.where(t_fs < Q_AT + 0.2e-6, m["rest1"],
                       np.where(t_fs < t_pk + 0.3e-6, m["peak"], m["held"])) + 0.1
        cols_fs[vds_n], cols_fs[vdsat_n] = o * vds, np.full_like(t_fs, 0.1)
        cols_r[vds_n] = o * (np.full_like(t_r, m["rest0"]) + 0.1)
        cols_r[vdsat_n] = np.full_like(t_r, 0.1)
    write_map(str(folder), devices)
    write_table(folder / "margin_fs_nodes.txt", nodes)
    write_table(folder / "margin_rest0_nodes.txt", rest_nodes(t_r))
    for name, cols in (("fs", cols_fs), ("rest0", cols_r)):
        names = [n for n in cols if n != "time"]
        for c in range(0, len(names), 4):
            part = {"time": cols["time"]}
            part.update({n: cols[n] for n in names[c:c + 4]})
            write_table(folder / f"margin_{name}_{c // 4:02d}.txt", part)
    if drop:
        (folder / drop).unlink()
    return t_pk, t_held


CASE = {"xa.XM1": {"rest0": 0.200, "rest1": 0.210, "peak": 0.090, "held": 0.300},
        "xb.XM2": {"rest0": 0.040, "rest1": 0.150, "peak": 0.250, "held": 0.120},
        "xc.XM3": {"rest0": 0.220, "rest1": 0.230, "peak": 0.240, "held": 0.070}}


def test_known_margins(tmp_path):
    write_case(tmp_path, CASE)
    fig, lines = run(str(tmp_path), VDD)
    assert fig["margin_rest_mv"] == pytest.approx(40.0, abs=0.01)
    assert fig["margin_rest_tp1_mv"] == pytest.approx(150.0, abs=0.01)
    assert fig["margin_rest_tp0_mv"] == pytest.approx(40.0, abs=0.01)
    assert fig["margin_peak_mv"] == pytest.approx(90.0, abs=0.01)
    assert fig["margin_held_mv"] == pytest.approx(70.0, abs=0.01)
    assert fig["margin_fs_mv"] == pytest.approx(70.0, abs=0.01)
    assert fig["fs_peak_mv"] == pytest.approx(600.0, abs=1.0)
    assert fig["margin_rest_schematic_mv"] == pytest.approx(40.0, abs=0.01)
    assert fig["margin_fs_schematic_mv"] == pytest.approx(70.0, abs=0.01)
    text = "\n".join(lines)
    assert "least at rest 40.0 mV, xb.XM2 (rest TP0)" in text
    assert "least at full scale 70.0 mV, xc.XM3 (held)" in text
    assert all("=" not in ln for ln in lines)


def test_least_in_both_orders(tmp_path):
    a = {"xa.XM1": dict(CASE["xa.XM1"]), "xb.XM2": dict(CASE["xb.XM2"])}
    a["xa.XM1"]["peak"], a["xb.XM2"]["peak"] = 0.080, 0.060
    (tmp_path / "1").mkdir()
    (tmp_path / "2").mkdir()
    write_case(tmp_path / "1", a)
    write_case(tmp_path / "2", dict(reversed(list(a.items()))))
    for sub in ("1", "2"):
        fig, lines = run(str(tmp_path / sub), VDD)
        assert fig["margin_fs_mv"] == pytest.approx(60.0, abs=0.01)
        assert any("least at full scale 60.0 mV, xb.XM2 (peak)" in ln for ln in lines)


def test_swapped_finger_and_sign(tmp_path):
    # a finger drawn with drain and source swapped reads -Vds: its margin is the same
    write_case(tmp_path, CASE, orient={"xb.XM2": -1})
    fig, _ = run(str(tmp_path), VDD)
    assert fig["margin_rest_mv"] == pytest.approx(40.0, abs=0.01)
    # a device with Vds under Vdsat reads a negative margin
    c = {k: dict(v) for k, v in CASE.items()}
    c["xa.XM1"]["held"] = -0.050
    (tmp_path / "n").mkdir()
    write_case(tmp_path / "n", c)
    assert run(str(tmp_path / "n"), VDD)[0]["margin_fs_mv"] == pytest.approx(-50.0, abs=0.01)


def test_wrong_states_fail(tmp_path):
    for k, kw in enumerate(({"arm": False}, {"hold": False}, {"amp": 0.1},
                            {"t_pk": 3.5e-6})):
        d = tmp_path / str(k)
        d.mkdir()
        write_case(d, CASE, fs_kw=kw)
        with pytest.raises(MeasureError):
            run(str(d), VDD)


def test_missing_or_garbled_input_fails(tmp_path):
    for k, drop in enumerate(("margin_fs_nodes.txt", "margin_rest0_00.txt", "margin_map.txt")):
        d = tmp_path / str(k)
        d.mkdir()
        write_case(d, CASE, drop=drop)
        with pytest.raises(MeasureError):
            run(str(d), VDD)
    d = tmp_path / "g"
    d.mkdir()
    write_case(d, CASE)
    with open(d / "margin_map.txt", "a") as f:
        f.write("xz.XM9 RQ 1 a b sch\n")
    with pytest.raises(MeasureError):
        run(str(d), VDD)
    d = tmp_path / "h"
    d.mkdir()
    write_case(d, CASE)
    text = (d / "margin_fs_00.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (d / "margin_fs_00.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        run(str(d), VDD)


def test_schematic_figures_leave_out_drawn_blocks(tmp_path):
    # xb.XM2 (least at rest) and xc.XM3 (least at full scale) from a drawn block
    write_case(tmp_path, CASE, drawn=("xb.XM2", "xc.XM3"))
    fig, lines = run(str(tmp_path), VDD)
    assert fig["margin_rest_mv"] == pytest.approx(40.0, abs=0.01)
    assert fig["margin_rest_schematic_mv"] == pytest.approx(200.0, abs=0.01)
    assert fig["margin_fs_schematic_mv"] == pytest.approx(90.0, abs=0.01)
    assert any("by name 90.0 mV, xa.XM1 (peak)" in ln for ln in lines)
    # every device drawn: no schematic figure can be made
    (tmp_path / "all").mkdir()
    write_case(tmp_path / "all", CASE, drawn=tuple(CASE))
    with pytest.raises(MeasureError):
        run(str(tmp_path / "all"), VDD)
