"""Synthetic waveforms with known answers for the measurement tests."""
import numpy as np


def write_table(path, cols):
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in data:
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def step(t, at, lo, hi):
    return np.where(t >= at, hi, lo)


def semi_gauss(t, t0, tp, amp):
    """CR-RC^4 pulse peaking `tp` after t0 with height `amp`."""
    x = np.clip((t - t0) / tp, 0, None)
    return amp * x ** 4 * np.exp(4 * (1 - x))


def channel_event(amp=0.12, t_q=3e-6, tp=1e-6, pf_delay=10e-9, held_err=0.0, vdd=1.8,
                  tac_slope=0.12e6, t_stop=6.5e-6, t_rst=7.5e-6, t_end=10.5e-6, dt=2e-9,
                  arm=True, pf=True, tac_hold_drift=0.0, return_err=0.0, arm_after_disc=3e-9,
                  flag_after_pf=2e-9, disarm_at=None, flag_fall_at=None):
    """One function-bench event of an ideal channel, with the listed faults dialled in."""
    t = np.arange(0, t_end + dt / 2, dt)
    base = 0.70
    vsh = base + semi_gauss(t, t_q, tp, amp)
    t_peak = t_q + tp
    t_pf = t_peak + pf_delay
    t_arm = t_q + 0.3 * tp
    t_disc = t_arm - arm_after_disc
    disc = vdd * (step(t, t_disc, 0, 1) - step(t, t_peak + 0.5 * tp, 0, 1))
    trk = vdd * (1 - step(t, t_arm, 0, 1)) if arm else np.full_like(t, vdd)
    if disarm_at is not None:
        trk = np.where(t >= disarm_at, vdd, trk)
    t_clr = t_rst + 4e-9       # the flip-flops clear a few ns after RST's edge
    trk = np.where(t >= t_clr, vdd, trk)
    pfv = step(t, t_pf, 0, vdd) * (1 - step(t, t_clr, 0, 1)) if pf else np.zeros_like(t)
    flag = step(t, t_pf + flag_after_pf, 0, vdd) * (1 - step(t, t_clr, 0, 1)) if pf \
        else np.zeros_like(t)
    if flag_fall_at is not None:
        flag = np.where(t >= flag_fall_at, 0.0, flag)
    valid = step(t, t_stop, 0, vdd) * (1 - step(t, t_rst, 0, 1))
    rst = vdd * (step(t, 0, 1, 1) - step(t, 1e-6, 0, 1) + step(t, t_rst, 0, 1))
    stop = vdd * (step(t, t_stop, 0, 1) - step(t, t_stop + 0.5e-6, 0, 1))
    pk_track = vsh.copy()
    held = base + amp + held_err
    pk = np.where((t >= t_pf) & (t < t_rst), held, pk_track)
    pk = np.where(t >= t_rst, base + return_err, pk)
    pk = np.where((t >= t_peak) & (t < t_pf), np.maximum(pk, base + amp), pk)
    tac0 = 0.65
    run = np.clip(t - t_pf, 0, t_stop - t_pf)
    tac = tac0 + tac_slope * run
    tac = np.where(t > t_stop, tac + tac_hold_drift * (t - t_stop) / 1e-6, tac)
    tac = np.where(t >= t_rst, tac0, tac)
    iq = np.where((t >= t_q) & (t < t_q + 1e-9 + dt), 1e-6, 0.0)
    return {"time": t, "vsh": vsh, "disc": disc, "trk": trk, "pf": pfv, "flag": flag, "valid": valid,
            "pk": pk, "tac": tac, "rst": rst, "stop": stop, "iq": iq}
