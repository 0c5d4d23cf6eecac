"""Main job: held amplitude and event time of one event, as the chip's reader sees them.

Reads ev_<shape>_1.txt and ev_<shape>_2.txt for shape fast and ramp (one charge, STOP at two
times). Held amplitude: PK_OUT 2 us after pf less PK_OUT at the charge's arrival, also in fC at
the nominal 6 mV/fC. Event time: read from TAC_OUT with the slope of the two runs, as in the walk
bench. The fast pulse's figures are held_mv, held_fc_nominal, t_event_ns, t_pf_ns and
tac_slope_v_per_us; the ramp's held_ramp_mv, held_ramp_fc_nominal, t_event_ramp_ns, t_pf_ramp_ns
and tac_slope_ramp_v_per_us.
Usage (post script): python3 -m measure.event_demo [DIR]
"""
import os
import sys

from . import post_main
from .event import charge_time, pf_time, stop_time
from .inl import held_amplitude
from .walk import event_delay, slope, tac_reading
from .wave import read_wrdata

G_NOMINAL_V_PER_FC = 6e-3


def one(folder, vdd, shape):
    a = read_wrdata(os.path.join(folder, f"ev_{shape}_1.txt"))
    b = read_wrdata(os.path.join(folder, f"ev_{shape}_2.txt"))
    held = held_amplitude(b, vdd)
    ra, rb = tac_reading(a, vdd), tac_reading(b, vdd)
    s = slope(ra, rb)
    t_q = charge_time(b)
    t_pf = pf_time(b, vdd, t_q, stop_time(b, vdd, t_q))
    return {"held_mv": held * 1e3, "held_fc_nominal": held / G_NOMINAL_V_PER_FC,
            "t_event_ns": event_delay(rb, s) * 1e9, "t_pf_ns": (t_pf - t_q) * 1e9,
            "tac_slope_v_per_us": s * 1e-6}


def run(folder, vdd):
    out = one(folder, vdd, "fast")
    ramp = one(folder, vdd, "ramp")
    for name, key in (("held_ramp_mv", "held_mv"), ("held_ramp_fc_nominal", "held_fc_nominal"),
                      ("t_event_ramp_ns", "t_event_ns"), ("t_pf_ramp_ns", "t_pf_ns"),
                      ("tac_slope_ramp_v_per_us", "tac_slope_v_per_us")):
        out[name] = ramp[key]
    return out


def main(argv):
    return post_main(argv, "event", run)

if __name__ == "__main__":
    sys.exit(main(sys.argv))
