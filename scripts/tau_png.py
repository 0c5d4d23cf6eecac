"""Datasheet figure of the TAU trim: peaking time against TAU code at each corner, both speeds.

    python scripts/tau_png.py OUT.png CORNER=POSTLOG [CORNER=POSTLOG ...]

Each POSTLOG is the post.log of a shape bench run (`signoff sim ... shape --corner C`), which
prints tau_code and tpk_tp1_cN_ns / tpk_tp0_cN_ns for the eight codes. The figure has the 1 us
setting on the left and the 0.5 us setting on the right, the rows' windows (tpeak_10 900 to
1100 ns, tpeak_05 450 to 550 ns) shaded, one line a corner and a large mark at the code that the
calibration picked. Drawn with KLayout (run with a Python that has the klayout module,
$PYTHON_EXE); a missing or garbled log stops it with an error.
"""
import re
import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = [0x1F77B4, 0xD62728, 0x2CA02C, 0xFF7F0E, 0x9467BD, 0x8C564B, 0xE377C2, 0x17BECF]
GREY, BAND, BLACK = 0x888888, 0xDDEEDD, 0x000000
PANELS = [  # (speed key, title, y range ns, window ns, x offset um)
    ("tp1", "1 us setting", (400.0, 2100.0), (900.0, 1100.0), 0.0),
    ("tp0", "0.5 us setting", (200.0, 1000.0), (450.0, 550.0), 1000.0),
]
W, H = 800.0, 600.0   # plot area of a panel, um


def read_log(path):
    """(tau_code, {'tp1': [8 ns], 'tp0': [8 ns]}) from a shape post.log; raises on a gap."""
    text = open(path).read()
    vals = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    if "tau_code" not in vals:
        raise ValueError(f"{path}: no tau_code")
    tpk = {}
    for sp in ("tp1", "tp0"):
        try:
            tpk[sp] = [float(vals[f"tpk_{sp}_c{c}_ns"]) for c in range(8)]
        except (KeyError, ValueError) as err:
            raise ValueError(f"{path}: tpk_{sp} incomplete ({err})") from None
    return int(float(vals["tau_code"])), tpk


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    runs = []
    for arg in argv[2:]:
        name, _, path = arg.partition("=")
        if not path:
            print(f"not CORNER=POSTLOG: {arg}", file=sys.stderr)
            return 2
        runs.append((name,) + read_log(path))

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("tau")
    layers = {}

    def layer(colour):
        if colour not in layers:
            layers[colour] = ly.layer(len(layers) + 1, 0)
        return layers[colour]

    def box(colour, x1, y1, x2, y2):
        top.shapes(layer(colour)).insert(db.DBox(x1, y1, x2, y2))

    def line(colour, pts, width=3.0):
        top.shapes(layer(colour)).insert(db.DPath([db.DPoint(x, y) for x, y in pts], width))

    gen = db.TextGenerator.default_generator()

    def text(colour, s, x, y, size=22.0):
        reg = gen.text(s, ly.dbu, size)
        top.shapes(layer(colour)).insert(reg.moved(db.Point(int(x / ly.dbu), int(y / ly.dbu))))

    for sp, title, (y0, y1), (w0, w1), xo in PANELS:
        def px(c):
            return xo + 50.0 + c * (W - 100.0) / 7.0

        def py(t):
            return (min(max(t, y0), y1) - y0) / (y1 - y0) * H

        box(BAND, xo, py(w0), xo + W, py(w1))
        line(BLACK, [(xo, H), (xo, 0), (xo + W, 0)], 2.0)
        step = 200.0 if y1 - y0 > 1000 else 100.0
        t = y0
        while t <= y1 + 1e-9:
            line(GREY, [(xo - 12, py(t)), (xo, py(t))], 2.0)
            text(BLACK, f"{t:.0f}", xo - 95, py(t) - 9, 18.0)
            t += step
        for c in range(8):
            line(GREY, [(px(c), 0), (px(c), -12)], 2.0)
            text(BLACK, str(c), px(c) - 6, -45, 20.0)
        text(BLACK, f"{title}: peaking time (ns) against TAU code", xo, H + 25, 22.0)
        for i, (name, code, tpk) in enumerate(runs):
            col = COLOURS[i % len(COLOURS)]
            line(col, [(px(c), py(v)) for c, v in enumerate(tpk[sp])], 3.0)
            x, y = px(code), py(tpk[sp][code])
            box(col, x - 12, y - 12, x + 12, y + 12)
    for i, (name, code, tpk) in enumerate(runs):
        col = COLOURS[i % len(COLOURS)]
        text(col, f"{name} (code {code})", 20.0 + 250.0 * (i % 7), -100.0 - 35.0 * (i // 7), 20.0)
    text(BLACK, "shaded: the rows' windows; square: the calibrated code", 20.0, -180.0, 20.0)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    idx = view.show_layout(ly, False)
    view.clear_layers()
    order = [BAND, GREY, BLACK] + [c for c in layers if c not in (BAND, GREY, BLACK)]
    for colour in order:
        if colour not in layers:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{ly.get_info(layers[colour]).layer}/0@{idx + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(db.DBox(-130.0, -220.0, 1830.0, 660.0))
    view.save_image(argv[1], 1200, 540)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
