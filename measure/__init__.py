"""Kazan-Anode measurements: the figures that the benches' post scripts compute from waveforms.

Every function raises MeasureError where its input is missing, garbled or does not hold the
event it looks for; a figure is never made up from a default.
"""


class MeasureError(Exception):
    """A measurement could not be made from the data given."""


def post_main(argv, bench, compute):
    """Entry point of a post script: compute(folder, vdd) -> {figure: value}, printed as
    `name = number`; a MeasureError is reported on stderr with exit status 1."""
    import os
    import sys

    from .wave import figure_line

    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        lines = [figure_line(k, float(v)) for k, v in compute(folder, vdd).items()]
    except MeasureError as e:
        print(f"{bench}: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
