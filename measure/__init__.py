"""Kazan-Anode measurements: the figures that the benches' post scripts compute from waveforms.

Every function raises MeasureError where its input is missing, garbled or does not hold the
event it looks for; a figure is never made up from a default.
"""


class MeasureError(Exception):
    """A measurement could not be made from the data given."""
