"""Model bench (command): the real-number model's parameters from block runs, then the model and
the transistor channel on one 50 fC event.

For one corner (signoff runs it once a corner, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST):
1. channel: the whole channel (cells/kazan_anode.spice and the sequencer's kit cells) calibrates
   TAU as a user does (benches/tau_calibration.spice), then takes one 50 fC fast charge at 3 us
   over 1 nA of leakage at 1 us (RST high until 1 us, STOP at 5.5 us), as the main job does.
   Its held amplitude is PK_OUT 2 us after pf less PK_OUT at the charge (measure/inl.py).
2. front end (bias, csa, shaper, blh; benches/frontend_fixture.spice) at that TAU code: 50 fC
   at 1 us and at 0.5 us. Fit of each: gain (vsh's peak rise per fC), the shaper's time-constant
   scale against the design and the amplifiers' delay, by least squares on the pulse
   normalised to its peak, with the model's own equations (fit_shape).
3. peak detector and the PK_OUT buffer, driven by the front end's 1 us vsh record (a PWL
   source), trk falling 50 ns after vsh is 6 mV up, hld on pf while armed (as
   benches/pkd_hold.sp): held error (vh's rise 2 us after pf less vsh's peak rise), pf's delay
   after vsh's peak and after the model's own pf_raw (Ch dvsh/dt below I_PF), the buffer's gain
   and offset.
4. TAC and its buffer (as benches/tac_slope.sp, ramping for 8 us): reset level, slope (0.5 to
   3 us into the ramp), top, read on vtac.
The parameter file model_params.txt is written from these (the discriminator's and the baseline
holder's entries are design values, marked so), and the model (model/kazan_anode.sv with
model/tb_event.sv, Icarus) runs the same event at the same TAU code.
Figures: held_err_pct, |model - transistors| of the held amplitude in % of 600 mV (the row
model_agree), the two held amplitudes, and the parameters.
Usage: python3 -m measure.model   (environment from signoff)
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

from . import MeasureError
from .event import charge_time
from .inl import held_amplitude
from .wave import column, crossings, figure_line, peak, read_wrdata, value_at, window

Q_FC = 50.0
FULL_SCALE_V = 0.600
READ_AFTER_PF_S = 2e-6
T_Q_CH_S = 3e-6            # the channel's charge (as benches/event.sp)
T_Q_FE_S = 0.5e-6          # the front end's charge
LEAK_A = 1e-9
ARM_LEVEL_V = 6e-3         # pkd run: trk falls 50 ns after vsh is this far up (1 fC)
ARM_DELAY_S = 50e-9
SIM_TIMEOUT_S = 1200

# --- the model's design constants (model/kazan_anode.sv) used by the fit ---
N_PZ, C1, TAU_1, G_CR, K1, Q1, Q2 = 4.0, 1.33e-12, 20e-6, 5.0, 1.746, 0.53, 0.66
TU = 0.92e-6
TAU_CR0 = TAU_D0 = TU / 4.170
W1_0, W2_0 = 4.795 / TU, 5.421 / TU
K_TP0 = 0.395
I_PF, CH_DESIGN = 25e-9, 2.0e-12


def tau_factor(code):
    """The shaper's time-constant factor of a TAU code (cells/shaper.spice)."""
    if not 0 <= code <= 7 or int(code) != code:
        raise MeasureError(f"TAU code {code!r} is not 0..7")
    b0, b1, b2 = code & 1, (code >> 1) & 1, (code >> 2) & 1
    return 0.63 * (1 + 0.12 * b0 + 0.2544 * b1) * (1 + 0.5393 * b2)


# ------------------------------------------------------------------ the model's shape
def _expm(a):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(a), axis=1))
    s = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    b = a / (2 ** s)
    out = np.eye(len(a))
    term = np.eye(len(a))
    for k in range(1, 18):
        term = term @ b / k
        out = out + term
    for _ in range(s):
        out = out @ out
    return out


def shape(factor, dt, n):
    """vsh's rise (V) for 1 fC at A1 on a grid of n steps of dt from the charge, with the model's
    equations (model/kazan_anode.sv) at time-constant factor `factor` (design x scale), before
    the amplifiers' delay. States: v1, vd, a2, o1, o1', y2, y2'."""
    if not factor > 0:
        raise MeasureError(f"shape: factor {factor} out of range")
    tcr, td = TAU_CR0 * factor, TAU_D0 * factor
    w1, w2 = W1_0 / factor, W2_0 / factor
    a = np.zeros((7, 7))
    a[0, 0] = -1 / TAU_1
    a[1, 0], a[1, 1] = 1 / td, -1 / td
    a[2, 0] = -G_CR * (1 / td + 1 / (TAU_1 - td))
    a[2, 1] = G_CR / td
    a[2, 2] = -1 / tcr
    a[3, 4] = 1
    a[4, 2], a[4, 3], a[4, 4] = w1 * w1 * K1, -w1 * w1, -w1 / Q1
    a[5, 6] = 1
    a[6, 3], a[6, 5], a[6, 6] = w2 * w2, -w2 * w2, -w2 / Q2
    ad = _expm(a * dt)
    x = np.zeros(7)
    x[0] = -N_PZ * 1e-15 / C1
    y = np.empty(n)
    for k in range(n):
        y[k] = x[5]
        x = ad @ x
    return y


def delayed(y, delay, dt):
    """y (on a grid of dt from 0, zero before) delayed by `delay`, linearly interpolated."""
    g = np.arange(len(y)) * dt
    return np.interp(g - delay, g, y, left=0.0)


def fit_shape(t_rel, v_rel, dt=4e-9):
    """(factor, tdel, rms) whose model pulse (shape, delayed by tdel), scaled to the record's
    peak, fits the record (t_rel from the charge, v_rel the rise over the level at the charge)
    in least squares, from the charge to where the pulse has fallen to 20% after its peak; rms
    is the fit's residual in parts of the peak. A grid of factors, then a simplex."""
    t_rel = np.asarray(t_rel, float)
    v_rel = np.asarray(v_rel, float)
    if len(t_rel) < 10 or len(t_rel) != len(v_rel):
        raise MeasureError("fit_shape: fewer than 10 samples")
    i_pk = int(np.argmax(v_rel))
    vpk = float(v_rel[i_pk])
    if vpk <= 0:
        raise MeasureError("fit_shape: no pulse in the record")
    after = np.nonzero((t_rel > t_rel[i_pk]) & (v_rel < 0.2 * vpk))[0]
    if len(after) == 0:
        raise MeasureError("fit_shape: the pulse does not fall to 20% of its peak in the record")
    t_end = float(t_rel[after[0]])
    n = int(t_end / dt) + 1
    grid = np.arange(n) * dt
    target = np.interp(grid, t_rel, v_rel) / vpk

    def cost(f, d):
        if not (f > 0 and 0 <= d <= 500e-9):
            return float("inf")
        y = shape(f, dt, n)
        return float(np.sum((delayed(y, d, dt) / np.max(y) - target) ** 2))

    best = None
    fs = np.exp(np.linspace(math.log(0.15), math.log(1.5), 48))
    for f in fs:
        y = shape(f, dt, n)
        y = y / np.max(y)
        for d in np.arange(0, 401e-9, 8e-9):
            c = float(np.sum((delayed(y, d, dt) - target) ** 2))
            if best is None or c < best[0]:
                best = (c, f, d)
    _, f0, d0 = best
    if f0 <= fs[0] * 1.001 or f0 >= fs[-1] * 0.999 or d0 >= 399e-9:
        raise MeasureError(f"fit_shape: the best fit on the grid (factor {f0:.3g}, delay "
                           f"{d0 * 1e9:.0f} ns) lies on its edge")
    p, c = nelder_mead(lambda p: cost(math.exp(p[0]), p[1] * 1e-9),
                       [math.log(f0), d0 * 1e9], [0.03, 6.0])
    return math.exp(p[0]), p[1] * 1e-9, math.sqrt(c / n)


def nelder_mead(fun, x0, steps, iters=300, tol=1e-12):
    """Minimum of fun near x0 by the Nelder-Mead simplex (fixed iteration count at most)."""
    pts = [np.array(x0, float)]
    for i, s in enumerate(steps):
        x = np.array(x0, float)
        x[i] += s
        pts.append(x)
    vals = [fun(x) for x in pts]
    for _ in range(iters):
        order = np.argsort(vals)
        pts = [pts[i] for i in order]
        vals = [vals[i] for i in order]
        if abs(vals[-1] - vals[0]) <= tol * max(1.0, abs(vals[0])):
            break
        centre = np.mean(pts[:-1], axis=0)
        xr = centre + (centre - pts[-1])
        fr = fun(xr)
        if fr < vals[0]:
            xe = centre + 2 * (centre - pts[-1])
            fe = fun(xe)
            pts[-1], vals[-1] = (xe, fe) if fe < fr else (xr, fr)
        elif fr < vals[-2]:
            pts[-1], vals[-1] = xr, fr
        else:
            xc = centre + 0.5 * (pts[-1] - centre)
            fc = fun(xc)
            if fc < vals[-1]:
                pts[-1], vals[-1] = xc, fc
            else:
                pts = [pts[0] + 0.5 * (x - pts[0]) for x in pts]
                vals = [vals[0]] + [fun(x) for x in pts[1:]]
    i = int(np.argmin(vals))
    return pts[i], vals[i]


# ------------------------------------------------------------------ decks
CHANNEL_DECK = """model bench: the whole channel, TAU calibration, one 50 fC event at 1 us
.include {header}
.include {netlist}
.include {root}/cells/kazan_anode.spice
.include {root}/build/rtl/sequencer.spice
.include {root}/benches/channel_fixture.spice
.options num_threads=1 method=gear reltol=1e-4 klu
.control
set vsh_node = xdut.vsh
.endc
.include {root}/benches/tau_calibration.spice
.save v(xdut.vsh) v(xdut.disc) v(xdut.trk) v(xdut.pf) v(xdut.hld) v(pk) v(tac) v(stop)
.save v(flag) i(vqm)
.control
set wr_singlescale
set wr_vecnames
let vd = vdd_c
alter @vrst[pwl] = [ 0 $&vd 1e-6 $&vd 1.001e-6 0 ]
alter @vstop[pwl] = [ 0 0 5.5e-6 0 5.501e-6 $&vd 5.7e-6 $&vd 5.701e-6 0 ]
alter @ifast[pulse] = [ 0 {amp:.6e} 3e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
tran 2n 6.9u 0 2n
let vsh = v(xdut.vsh)
let disc = v(xdut.disc)
let trk = v(xdut.trk)
let pf = v(xdut.pf)
let hld = v(xdut.hld)
let pk = v(pk)
let stop = v(stop)
let flag = v(flag)
let iq = i(vqm)
wrdata ch_event.txt vsh disc trk pf hld pk stop flag iq
echo model_channel_done = 1
quit
.endc
.end
"""

FRONTEND_DECK = """model bench: front end at TAU code {code}, 50 fC at 1 us and at 0.5 us
.include {header}
.include {netlist}
.include {root}/benches/frontend_fixture.spice
.options num_threads=1 method=gear reltol=1e-4 klu
.save v(vsh) v(vblr) i(vqm)
.control
set wr_singlescale
set wr_vecnames
let vd = vdd_c
let v2 = vd * {b2}
let v1 = vd * {b1}
let v0 = vd * {b0}
alter vtau2 = $&v2
alter vtau1 = $&v1
alter vtau0 = $&v0
alter ileak = {leak:.6e}
alter @ifast[pulse] = [ 0 {amp:.6e} 0.5e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
foreach tpv 1 0
  let vtpv = $tpv * vd
  alter vtp = $&vtpv
  tran 2n 3.8u 0 2n
  let vsh = v(vsh)
  let vblr = v(vblr)
  let iq = i(vqm)
  set fname = fe_tp{{$tpv}}.txt
  wrdata $fname vsh vblr iq
  destroy all
end
echo model_frontend_done = 1
quit
.endc
.end
"""

UNIT_DIODE = "sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"

BIAS_OUTPUTS = ("csa", "shp", "blh", "disc", "pkd", "pkbuf", "tacbuf", "tac")


def bias_lines(fed):
    """The bias block with a 1 uA NMOS diode (a block's own bias input) on each output that the
    deck does not feed to a block of its own (fed: the outputs it does)."""
    unknown = set(fed) - set(BIAS_OUTPUTS)
    if unknown:
        raise MeasureError(f"no bias outputs {sorted(unknown)}")
    lines = ["xbias vdd 0 " + " ".join(f"b_{o}" for o in BIAS_OUTPUTS) + " bias"]
    lines += [f"xl_{o} b_{o} b_{o} 0 0 %s" % UNIT_DIODE for o in BIAS_OUTPUTS if o not in fed]
    return "\n".join(lines)


PKD_DECK = """model bench: peak detector and PK_OUT buffer on the front end's 1 us vsh
.include {header}
.include {netlist}
.options num_threads=1 method=gear reltol=1e-4
.csparam vdd_c={{vdd}}
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
{bias}
* vsh as the front end made it (its 1 us record), and the 60 fF of its net
vsig vsh 0 pwl(
{pwl}
+ )
vtrk trk_s 0 pwl(0 {{vdd}} {t_arm:.6e} {{vdd}} {t_arm1:.6e} 0)
xbtrk trk_s 0 0 vddb vddb trk sky130_fd_sc_hd__buf_2
xbhld trk pf 0 0 vdd vdd hld sky130_fd_sc_hd__nor2b_1
xpkd vsh trk hld vh pf b_pkd vdd 0 pkd
Cw_vh vh 0 10f
xpkb vh pk_out b_pkbuf vdd 0 outbuf
Rbus pk_out bus 5k
Cbus bus 0 2p
.save v(vsh) v(vh) v(pf) v(trk) v(bus)
.control
set wr_singlescale
set wr_vecnames
tran 2n {t_end:.6e} 0 2n
let vsh = v(vsh)
let vh = v(vh)
let pf = v(pf)
let trk = v(trk)
let pk = v(bus)
wrdata pkd_run.txt vsh vh pf trk pk
echo model_pkd_done = 1
quit
.endc
.end
"""

TAC_DECK = """model bench: TAC and its buffer, reset level, slope and top
.include {header}
.include {netlist}
.options num_threads=1 method=gear reltol=1e-4
.csparam vdd_c={{vdd}}
vdd vdd 0 {{vdd}}
vddb vddb 0 {{vdd}}
{bias}
vclr clr_s 0 pulse({{vdd}} 0 0.5u 1n 1n 20u 40u)
vrun run_s 0 pulse(0 {{vdd}} 1u 1n 1n 8u 20u)
xbclr clr_s 0 0 vddb vddb clr sky130_fd_sc_hd__buf_2
xbrun run_s 0 0 vddb vddb run sky130_fd_sc_hd__buf_2
xtac run clr vtac b_tac vdd 0 tac
Cw_vtac vtac 0 10f
xtb vtac tac_out b_tacbuf vdd 0 outbuf
Rbus tac_out bus 5k
Cbus bus 0 2p
.save v(vtac) v(bus)
.control
set wr_singlescale
set wr_vecnames
tran 5n 9.2u 0 5n
let vtac = v(vtac)
let bus = v(bus)
wrdata tac_run.txt vtac bus
echo model_tac_done = 1
quit
.endc
.end
"""


def ngspice_errors(lines):
    return [ln.strip() for ln in lines if re.match(r"\s*(Error|error:)", ln)]


def run_ngspice(folder, name, text, done_key):
    """Write and run one deck in batch; its log must hold `done_key = 1` and no error line."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as out:
        try:
            p = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=out,
                               stderr=subprocess.STDOUT, timeout=SIM_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{name}: ngspice gave no answer in {SIM_TIMEOUT_S} s")
    with open(log, errors="replace") as f:
        lines = f.readlines()
    errors = ngspice_errors(lines)
    if errors:
        raise MeasureError(f"{name}: ngspice: {errors[0]} (see {log})")
    if p.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {p.returncode} (see {log})")
    if not any(re.match(rf"\s*{done_key}\s*=\s*1\s*$", ln) for ln in lines):
        raise MeasureError(f"{name}: the deck did not finish (no {done_key}; see {log})")
    return lines


def parse_value(lines, key):
    """The number of the last line `key = number` (ngspice echo or the model's $display);
    missing or unreadable fails."""
    found = None
    for ln in lines:
        m = re.match(rf"\s*{re.escape(key)}\s*=\s*(\S+)\s*$", ln)
        if m:
            try:
                found = float(m.group(1))
            except ValueError:
                raise MeasureError(f"unreadable {key}: {ln.strip()!r}")
    if found is None or not math.isfinite(found):
        raise MeasureError(f"no {key} in the output")
    return found


# ------------------------------------------------------------------ measurements
def channel_figures(w, vdd):
    """Held amplitude (V), vsh's peak rise (V) and pf's time after the charge (s)."""
    held = held_amplitude(w, vdd)
    t = column(w, "time")
    t_q = charge_time(w)
    vsh = column(w, "vsh")
    _, v_pk = peak(t, vsh, t_q, t_q + 3e-6)
    pf = crossings(t, column(w, "pf"), 0.5 * vdd, "rise",
                   start=crossings(t, column(w, "trk"), 0.5 * vdd, "fall", start=t_q)[0])
    return held, v_pk - value_at(t, vsh, t_q), pf[0] - t_q


def frontend_figures(w):
    """Gain (V/fC at vsh's peak), fitted factor and lag, fit rms, vsh's offset from VBLR (V)."""
    t = column(w, "time")
    t_q = charge_time(w)
    vsh, vblr = column(w, "vsh"), column(w, "vblr")
    base = value_at(t, vsh, t_q)
    _, v_pk = peak(t, vsh, t_q, t[-1])
    rise = v_pk - base
    if rise <= 0:
        raise MeasureError("front end: no pulse on vsh")
    sel = t >= t_q
    f, td, rms = fit_shape(t[sel] - t_q, vsh[sel] - base)
    return {"gain": rise / Q_FC, "factor": f, "tdel": td, "rms": rms,
            "offset": base - value_at(t, vblr, t_q), "rise": rise}


def pf_raw_time(t, vsh, t_pk, start):
    """When the model's pf_raw rises for this pulse: the last time before its peak t_pk at which
    Ch dvsh/dt falls below I_PF (Mh's current in peak mode; model/kazan_anode.sv)."""
    tw, vw = window(t, vsh, start, t_pk)
    slope = np.gradient(vw, tw)
    level = I_PF / CH_DESIGN
    falls = crossings(tw, slope, level, "fall")
    if not falls:
        raise MeasureError("pkd: vsh never rises faster than I_PF/Ch before its peak")
    return falls[-1]


def pkd_figures(w, vdd, t_arm):
    """Held error (V), pf's delay after vsh's peak and after the model's pf_raw (s), buffer gain
    and offset."""
    t = column(w, "time")
    vsh, vh, pk = column(w, "vsh"), column(w, "vh"), column(w, "pk")
    t0 = t_arm - 0.3e-6
    rises = crossings(t, column(w, "pf"), 0.5 * vdd, "rise", start=t_arm)
    if not rises:
        raise MeasureError("pkd: pf does not rise after arming")
    t_pf = rises[0]
    t_pk, v_pk = peak(t, vsh, t_arm - 0.1e-6, t_pf + 0.5e-6)
    t_rd = t_pf + READ_AFTER_PF_S
    rise = v_pk - value_at(t, vsh, t0)
    held = value_at(t, vh, t_rd) - value_at(t, vh, t0)
    dvh = value_at(t, vh, t_rd) - value_at(t, vh, t0)
    if dvh <= 0:
        raise MeasureError("pkd: vh did not rise")
    gain = (value_at(t, pk, t_rd) - value_at(t, pk, t0)) / dvh
    offset = value_at(t, pk, t0) - gain * value_at(t, vh, t0)
    t_raw = pf_raw_time(t, vsh, t_pk, t_arm - 0.1e-6)
    return {"held_err": held - rise, "pf_delay": t_pf - t_pk, "pf_lag": t_pf - t_raw,
            "buf_gain": gain, "buf_offset": offset}


def tac_figures(w):
    """Reset level, slope (V/s, 0.5 to 3 us into the ramp that starts at 1 us) and top (V)."""
    t, v = column(w, "time"), column(w, "vtac")
    reset = value_at(t, v, 0.95e-6)
    slope = (value_at(t, v, 4.0e-6) - value_at(t, v, 1.5e-6)) / 2.5e-6
    top = float(np.max(v))
    if slope <= 0:
        raise MeasureError(f"TAC: the ramp does not rise ({slope:.3g} V/s)")
    if top - reset < 0.2:
        raise MeasureError("TAC: the ramp rose less than 0.2 V")
    return {"reset": reset, "slope": slope, "top": top}


def pwl_lines(t, v, t_end):
    """PWL pairs, four to a continuation line, held at the last value up to t_end."""
    pairs = [f"{a:.6e} {b:.6e}" for a, b in zip(t, v)]
    if t[-1] < t_end:
        pairs.append(f"{t_end:.6e} {v[-1]:.6e}")
    return "\n".join("+ " + " ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4))


# ------------------------------------------------------------------ parameter file
# name: (lower, upper) as the model's reader checks them (model/kazan_anode.sv)
PARAM_RANGES = {
    "fe_gain_tp1_v_per_fc": (1e-3, 20e-3), "fe_scale_tp1": (0.3, 3.0),
    "fe_tdel_tp1_s": (0.0, 500e-9), "fe_gain_tp0_v_per_fc": (1e-3, 20e-3),
    "fe_scale_tp0": (0.3, 3.0), "fe_tdel_tp0_s": (0.0, 500e-9), "fe_tau_code": (0, 7),
    "vsh_offset_v": (-0.05, 0.05), "csa_nvt_v": (0.02, 0.08), "blh_tau_s": (1e-6, 10e-3),
    "disc_offset_v": (-0.05, 0.05), "disc_lsb_v": (0.2e-3, 10e-3), "disc_hyst_v": (0.0, 20e-3),
    "disc_delay_s": (0.0, 500e-9), "pkd_ch_f": (0.2e-12, 20e-12),
    "pkd_held_err_v": (-0.05, 0.05), "pkd_pf_delay_s": (0.0, 1e-6),
    "pkd_tau_down_s": (1e-9, 10e-6), "pkd_i_down_a": (0.1e-6, 50e-6),
    "pkd_droop_v_per_s": (-1e3, 1e3), "buf_gain": (0.8, 1.2), "buf_offset_v": (-0.2, 0.2),
    "buf_tau_s": (0.1e-9, 1e-6), "tac_reset_v": (0.3, 1.2), "tac_slope_v_per_s": (0.02e6, 1e6),
    "tac_top_v": (0.8, 2.0),
}

# entries no block run of this bench measures: the design's values (cells' comments)
DESIGN_VALUES = {
    "csa_nvt_v": 0.035, "blh_tau_s": 130e-6, "disc_offset_v": 0.0, "disc_lsb_v": 1.8e-3,
    "disc_hyst_v": 3.0e-3, "disc_delay_s": 20e-9, "pkd_ch_f": 2.0e-12, "pkd_tau_down_s": 40e-9,
    "pkd_i_down_a": 2.4e-6, "pkd_droop_v_per_s": 0.0, "buf_tau_s": 20e-9,
}


def write_params(path, values, sources, header):
    """Write `name value  # source` lines; every name of PARAM_RANGES, in range."""
    missing = sorted(set(PARAM_RANGES) - set(values))
    if missing:
        raise MeasureError(f"parameters missing: {', '.join(missing)}")
    extra = sorted(set(values) - set(PARAM_RANGES))
    if extra:
        raise MeasureError(f"unknown parameters: {', '.join(extra)}")
    lines = [f"# {h}" for h in header]
    for name, (lo, hi) in PARAM_RANGES.items():
        v = values[name]
        if not (math.isfinite(v) and lo <= v <= hi):
            raise MeasureError(f"parameter {name} = {v:.4g} outside {lo:.4g} .. {hi:.4g}")
        lines.append(f"{name:24s} {v:.6e}  # {sources[name]}")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def read_params(path):
    """The model's reader's rules, in Python: {name: value}; a missing file, a line without a
    value, an unreadable number, an unknown or repeated name, a missing name or a value out of
    range fails."""
    if not os.path.exists(path):
        raise MeasureError(f"no parameter file {path}")
    out = {}
    with open(path) as f:
        for n, line in enumerate(f, start=1):
            body = line.split("#", 1)[0].split()
            if not body:
                continue
            if len(body) != 2:
                raise MeasureError(f"{path}:{n}: expected `name value`, got {line.strip()!r}")
            name, text = body
            if name not in PARAM_RANGES:
                raise MeasureError(f"{path}:{n}: unknown parameter {name}")
            if name in out:
                raise MeasureError(f"{path}:{n}: {name} given twice")
            if not re.fullmatch(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?", text):
                raise MeasureError(f"{path}:{n}: {name} = {text} is not a number")
            v = float(text)
            lo, hi = PARAM_RANGES[name]
            if not lo <= v <= hi:
                raise MeasureError(f"{path}:{n}: {name} = {v:.4g} outside {lo:.4g} .. {hi:.4g}")
            out[name] = v
    missing = sorted(set(PARAM_RANGES) - set(out))
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return out


def held_err_pct(model_v, transistors_v):
    """|model - transistors| of the held amplitude in % of the 600 mV full scale."""
    for name, v in (("model", model_v), ("transistors", transistors_v)):
        if not math.isfinite(v) or v <= 0:
            raise MeasureError(f"the {name}' held amplitude {v!r} is not a positive number")
    return abs(model_v - transistors_v) / FULL_SCALE_V * 100.0


# ------------------------------------------------------------------ the model run
def run_model(folder, root, params, tau_code, tp=1):
    vvp = os.path.join(folder, "model.vvp")
    src = [os.path.join(root, p) for p in
           ("model/kazan_anode.sv", "rtl/sequencer.sv", "model/tb_event.sv")]
    for path in src:
        if not os.path.exists(path):
            raise MeasureError(f"no model source {path}")
    p = subprocess.run(["iverilog", "-g2012", "-o", vvp] + src, cwd=folder,
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise MeasureError(f"iverilog: {(p.stderr or p.stdout).strip()[:400]}")
    args = ["vvp", "-n", vvp, f"+kazan_params={params}", f"+q_fc={Q_FC}",
            f"+t_q_ns={T_Q_CH_S * 1e9:.0f}", f"+leak_a={LEAK_A}", "+rst_ns=1000",
            "+stop_ns=5500", "+end_ns=6900", f"+tp={tp}", f"+tau={tau_code}", "+trim=8",
            "+vth=0.706", "+wave=model_event.txt"]
    p = subprocess.run(args, cwd=folder, capture_output=True, text=True, timeout=SIM_TIMEOUT_S)
    with open(os.path.join(folder, "model.log"), "w") as f:
        f.write(" ".join(args) + "\n" + p.stdout + p.stderr)
    if p.returncode != 0 or "FATAL" in p.stdout + p.stderr:
        raise MeasureError(f"the model stopped: {(p.stdout + p.stderr).strip()[-400:]}")
    lines = p.stdout.splitlines()
    return {k: parse_value(lines, k) for k in
            ("model_held_v", "model_vsh_peak_v", "model_t_peak_ns", "model_t_pf_ns")}


def measure(folder, header, netlist, root, vdd, corner):
    out = {}
    amp = Q_FC * 1e-15 / 1e-9
    # 1. the channel
    lines = run_ngspice(folder, "channel", CHANNEL_DECK.format(
        header=header, netlist=netlist, root=root, amp=amp), "model_channel_done")
    code = parse_value(lines, "tau_code")
    if code != int(code) or not 0 <= code <= 7:
        raise MeasureError(f"the calibration printed TAU code {code}")
    code = int(code)
    ch = read_wrdata(os.path.join(folder, "ch_event.txt"))
    tr_held, tr_vsh, tr_tpf = channel_figures(ch, vdd)
    # 2. the front end at that code
    run_ngspice(folder, "frontend", FRONTEND_DECK.format(
        header=header, netlist=netlist, root=root, code=code, b2=(code >> 2) & 1,
        b1=(code >> 1) & 1, b0=code & 1, leak=LEAK_A, amp=amp), "model_frontend_done")
    fe1 = frontend_figures(read_wrdata(os.path.join(folder, "fe_tp1.txt")))
    fe0 = frontend_figures(read_wrdata(os.path.join(folder, "fe_tp0.txt")))
    # 3. the peak detector on the front end's 1 us vsh
    w = read_wrdata(os.path.join(folder, "fe_tp1.txt"))
    t, vsh = column(w, "time"), column(w, "vsh")
    t_q = charge_time(w)
    t_arm = crossings(t, vsh, value_at(t, vsh, t_q) + ARM_LEVEL_V, "rise", start=t_q)[0] \
        + ARM_DELAY_S
    run_ngspice(folder, "pkd", PKD_DECK.format(
        header=header, netlist=netlist, bias=bias_lines(("pkd", "pkbuf")), pwl=pwl_lines(t, vsh, 6e-6), t_arm=t_arm,
        t_arm1=t_arm + 1e-9, t_end=t_arm + 1.5e-6 + READ_AFTER_PF_S), "model_pkd_done")
    pk = pkd_figures(read_wrdata(os.path.join(folder, "pkd_run.txt")), vdd, t_arm)
    # 4. the TAC
    run_ngspice(folder, "tac", TAC_DECK.format(
        header=header, netlist=netlist, bias=bias_lines(("tac", "tacbuf"))), "model_tac_done")
    tac = tac_figures(read_wrdata(os.path.join(folder, "tac_run.txt")))
    # parameter file
    values = dict(DESIGN_VALUES)
    sources = {k: "design value (cells' comments); no run of this bench" for k in DESIGN_VALUES}
    fit = f"front end at TAU code {code}, 50 fC, 1 nA"
    for sp, fe, k in (("tp1", fe1, 1.0), ("tp0", fe0, K_TP0)):
        values[f"fe_gain_{sp}_v_per_fc"] = fe["gain"]
        values[f"fe_scale_{sp}"] = fe["factor"] / (k * tau_factor(code))
        values[f"fe_tdel_{sp}_s"] = fe["tdel"]
        for n in ("gain", "scale", "tdel"):
            key = [x for x in PARAM_RANGES if x.startswith(f"fe_{n}_{sp}")][0]
            sources[key] = f"{fit}, {'1' if sp == 'tp1' else '0.5'} us: fit"
    values["fe_tau_code"] = code
    sources["fe_tau_code"] = "the channel's TAU calibration"
    values["vsh_offset_v"] = fe1["offset"]
    sources["vsh_offset_v"] = f"{fit}, 1 us: vsh less VBLR before the charge"
    values["pkd_held_err_v"] = pk["held_err"]
    values["pkd_pf_delay_s"] = pk["pf_lag"]
    values["buf_gain"] = pk["buf_gain"]
    values["buf_offset_v"] = pk["buf_offset"]
    for k in ("pkd_held_err_v", "pkd_pf_delay_s", "buf_gain", "buf_offset_v"):
        sources[k] = "peak detector and PK_OUT buffer on the front end's 1 us vsh"
    values["tac_reset_v"] = tac["reset"]
    values["tac_slope_v_per_s"] = tac["slope"]
    values["tac_top_v"] = tac["top"]
    for k in ("tac_reset_v", "tac_slope_v_per_s", "tac_top_v"):
        sources[k] = "TAC alone, read on vtac"
    params = os.path.join(folder, "model_params.txt")
    write_params(params, values, sources, [
        "Kazan-Anode model parameters, generated by measure/model.py (the model bench: signoff "
        f"sim signoff/kazan_anode.toml model --corner {corner}) from its block runs at corner "
        f"{corner}; `make model-params CORNER={corner}` copies it to model/params_{corner}.txt.",
        "Units in the names; after '#', where each value comes from."])
    read_params(params)
    # the model on the same event
    m = run_model(folder, root, params, code)
    out["tau_code"] = code
    out["tr_held_mv"] = tr_held * 1e3
    out["model_held_mv"] = m["model_held_v"] * 1e3
    out["held_err_pct"] = held_err_pct(m["model_held_v"], tr_held)
    out["tr_vsh_peak_mv"] = tr_vsh * 1e3
    out["fe_vsh_peak_mv"] = fe1["rise"] * 1e3
    out["model_vsh_peak_mv"] = m["model_vsh_peak_v"] * 1e3
    out["tr_t_pf_ns"] = tr_tpf * 1e9
    out["model_t_pf_ns"] = m["model_t_pf_ns"]
    out["fe_gain_tp1_mv_per_fc"] = fe1["gain"] * 1e3
    out["fe_gain_tp0_mv_per_fc"] = fe0["gain"] * 1e3
    out["fe_scale_tp1"] = values["fe_scale_tp1"]
    out["fe_scale_tp0"] = values["fe_scale_tp0"]
    out["fe_tdel_tp1_ns"] = fe1["tdel"] * 1e9
    out["fe_tdel_tp0_ns"] = fe0["tdel"] * 1e9
    out["fe_fit_rms_tp1_pct"] = fe1["rms"] * 100
    out["fe_fit_rms_tp0_pct"] = fe0["rms"] * 100
    out["pkd_held_err_mv"] = pk["held_err"] * 1e3
    out["pkd_pf_delay_ns"] = pk["pf_delay"] * 1e9
    out["buf_gain"] = pk["buf_gain"]
    out["tac_slope_mv_per_ns"] = tac["slope"] * 1e-6
    return out


def main(argv):
    env = os.environ
    try:
        folder, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    except KeyError as e:
        print(f"model: {e} is not set (run through signoff)", file=sys.stderr)
        return 1
    vdd = float(env.get("SIGNOFF_VDD", "1.8"))
    corner = env.get("SIGNOFF_CORNER", "?")
    root = os.getcwd()
    try:
        out = measure(folder, header, netlist, root, vdd, corner)
        lines = [figure_line(k, float(v)) for k, v in out.items()]
    except MeasureError as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
