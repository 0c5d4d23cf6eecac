# pkd: peak detector with peak-found timing (third cut, I_PF raised), datasheet

`cells/pkd.spice` (schematic), `layout/pkd.tcl` (drawn, `doc/pkd_layout.png`), 2 pF MIM hold
capacitor Ch, SKY130, 1.8 V. Every figure below is of the drawn block, extracted by signoff
(capacitance only), with the schematic and layout of commit a30f78a unless a row names commit
3458b3f (the same block before the tracking sink's dead zone went from 10 to 3 mV, which does not
enter the peak-mode loop); each names the command and corner.

## Latest change: the cascode bias diode Mcn at L 16

Mcn (W 0.42) is L 16 (was L 8), drawn at the bottom row's end, so that the low-voltage cascode
mirror Mn1/Mn2 stays saturated: Mn1 keeps 0.26 V (tt), 0.23 V (ss_cold) and 0.32 V (ff_hot)
against Vdsat 0.12, 0.07 and 0.18 V, tracking at rest (it was in triode at ff_hot). The block is
228.9 um by 55.3 um (210.9 before). Figures of the whole CI run of commit 1aed29e: DRC 0, LVS
match, pkd_inl at most 0.298% (ff_hot), pkd_tpf_walk -100.6 ns at ff_hot (missed, as before);
in the channel, pm_pkd 47.0 deg at ff_cold (49.3 before), pkd_pf_walk 101.9 ns over 30 samples
at tt (131.7), and no sample rests with pf high while tracking (one of 30 before). The sections
below are of the earlier commits they name.

## This revision: I_PF raised (the balance between loop margin and pf delay)

The replica sink Mip/Mip2 is W 0.84 (was 0.42): I_PF 22 to 29 nA over the corners (25 at tt,
read where pf toggles on a DC sink in peak mode), the small sink Msk (33 to 48 nA) still 1.36x
above it or more; vin's track in channel B sits one pitch further from trk. The loop is the third
cut's. Figures of this revision (the other sections are of commit a30f78a and were not re-run):

| command | figure |
|---|---|
| `signoff sim signoff/kazan_anode.toml function --corner tt -j 1` | 12 of 12; the 2 fC events at 0.5 us: pf 139 and 124 ns after arming (fast, ramp), 67 and 43 ns after vsh's true top; the bench reads vsh's maximum at the kick of pf's hld edge (-3.2 and -3.6 ns); held error 1.66 and 1.00 mV |
| `signoff run -j 1 signoff/pkd.toml` | DRC 0, LVS match, layout fault caught; pkd_inl INL 0.062 (tt), 0.052 (ss_cold), 0.038 (ss_hot), 0.212 (ff_cold), 0.292 (ff_hot) %; t_pf - t_peak at 5 fC less at 100 fC -38.6, 0.5, -9.9, -84.4, -99.7 ns (pkd_tpf_walk missed at tt, ff_cold, ff_hot); pf up to 108 ns (tt) and 318 ns (ff_hot) before the top of the 12 mV ramp |
| `signoff sim signoff/kazan_anode.toml stab --corner C -j 1` | pm_pkd 53.4 (tt), 54.8 (ss_cold), 60.9 (ss_hot), 49.3 (ff_cold), 58.0 (ff_hot) deg, worst at 2 nA or 0.1 uA as in the table under Loop (third cut: 52.9, 54.0, 60.8, 48.8, 58.0); crossed corners 47.6 (x_ss_lowrc), 57.7 (x_ff_hot_lowv), 63.8 (x_ff_highrc) deg (`signoff sim doc/crossed/crossed_corners.toml stab --corner C --samples 0 -j 1`, commit 245f7b4) |

## Pins

| Pin | Dir | Function |
|---|---|---|
| vin | in | shaped signal, baseline 0.70 V, top up to 1.36 V |
| trk | in | 1: vh follows vin both ways (tracking sinks on) |
| hld | in | 1: Mh off, Ch holds |
| vh | out | held voltage (to the PK_OUT buffer) |
| pf | out | peak found: high while Mh carries less than I_PF (22 to 29 nA over the corners, 25 nA at tt) |
| bias | in | 1 uA |
| vdd, vss | | supply |

## Loop

The loop is the folded lvt pair (gm1 = 106 to 155 uS over the corners) into x, Mh's gate, and Mh
into Ch through Rh (3.2 kOhm). Ch makes one integrator; while Mh carries nA, x makes a second one
unless its conductance Gx puts x's pole above the crossover (the estimate is in the schematic's
header). The third cut adds Ma2, a 14x (W) diode copy of Mh on x behind a 0.5 uA limiter (Ml):
Gx is 5 to 7 gm(Mh) at 2 nA, and Ma2 takes at most 0.5 uA at 6 uA. The drawing keeps vh 0.29 fF
from x (1.7 fF in the second cut, a right-half-plane zero at gm(Mh) / C, 4.3 MHz at 2 nA).

Phase margin in degrees (crossover), worst over vin = 0.7, 1.0 and 1.3 V, at Mh's tracking
currents; `signoff sim signoff/kazan_anode.toml stab --corner C -j 1` and, for the crossed
corners, `signoff sim doc/crossed/crossed_corners.toml stab --corner C --samples 0 -j 1`:

| corner | 2 nA | 0.1 uA | 1 uA | 3 uA | 6 uA |
|---|---|---|---|---|---|
| tt | 52.9 (0.67 MHz) | 56.9 (4.4 MHz) | 64.0 (14 MHz) | 74.1 (22 MHz) | 79.9 (25 MHz) |
| ss_cold | 54.0 (0.58 MHz) | 55.3 (4.3 MHz) | 65.2 (13 MHz) | 72.4 (17 MHz) | 76.2 (16 MHz) |
| ss_hot | 65.5 (0.46 MHz) | 60.8 (3.5 MHz) | 67.1 (11 MHz) | 78.9 (17 MHz) | 85.6 (19 MHz) |
| ff_cold | 48.8 (0.82 MHz) | 53.4 (5.8 MHz) | 60.7 (18 MHz) | 68.9 (27 MHz) | 73.6 (32 MHz) |
| ff_hot | 81.6 (0.35 MHz) | 58.0 (4.5 MHz) | 58.7 (15 MHz) | 67.8 (23 MHz) | 74.1 (28 MHz) |
| x_ss_lowrc | 46.7 (0.83 MHz) | 50.2 (5.8 MHz) | 54.6 (18 MHz) | 61.7 (26 MHz) | 65.4 (29 MHz) |
| x_ff_hot_lowv | 80.1 (0.33 MHz) | 57.7 (4.4 MHz) | 58.6 (14 MHz) | 67.9 (21 MHz) | 74.4 (26 MHz) |
| x_ff_highrc | 77.0 (0.35 MHz) | 63.8 (3.4 MHz) | 70.6 (11 MHz) | 82.4 (17 MHz) | 89.2 (21 MHz) |

The price of the margin is the loop's speed at nA (crossover 0.3 to 0.8 MHz at 2 nA): pf comes
later after a small pulse's peak than after a large one's (below).

## Held value and pf timing, block alone

`signoff run -j 2 signoff/pkd.toml` (DRC 0, LVS match, the planted layout fault caught); bench
pkd_inl, fast 1 us shape at 12 to 600 mV and the 500 ns ramp shape at 12 to 600 mV:

| corner | INL (% FS) | t_pf - t_peak at 5 fC (ns) | at 100 fC (ns) | 5 less 100 fC (ns) | held error (mV) |
|---|---|---|---|---|---|
| tt | 0.066 | 93.3 | 72.4 | 20.9 | 0.12 to 2.25 |
| ss_cold | 0.088 | 140.3 | 83.1 | 57.2 | -0.18 to 1.98 |
| ss_hot | 0.056 | 135.1 | 85.0 | 50.1 | -0.43 to 2.00 |
| ff_cold | 0.058 | 41.7 | 58.9 | -17.2 | 0.52 to 2.36 |
| ff_hot | 0.035 | 36.7 | 63.2 | -26.6 | 0.84 to 2.66 |

Rows: pkd_inl (at most 1%) met; pkd_tpf_walk (-20 to 20 ns) missed at tt, ss_cold, ss_hot and
ff_hot.

Mismatch, 30 fixed-seed samples at tt (`signoff sim signoff/kazan_anode.toml pkd_hold --corner tt
--samples 30 -j 1`): held INL mean + 3 sigma 0.109% (row pkd_held_inl, at most 0.5, met); pf's
walk over 5 to 100 fC mean + 3 sigma 52.6 ns (row pkd_pf_walk, at most 20, missed); pf delay
sigma 17.9 ns at 5 fC; held error sigma 0.78 mV at 100 fC.

## In the channel (tt unless named)

| bench, command | figure |
|---|---|
| function (`--corner tt -j 1`) | 10 of 12 events: both 2 fC events at 0.5 us lost, pf 172 and 177 ns after vsh's maximum (at most 150) |
| function (`--corner ss_cold -j 1`) | 8 of 12 events: the 2 fC events at 0.5 us (pf 180 and 181 ns after vsh's maximum) and the 100 fC events at 1 us (PK_OUT 5.7 and 5.8 mV from its level 1 us after RST, against 5; vsh itself was 3.4 mV above its baseline) lost |
| sequences (`--corner ss_cold -j 1`, and tt) | every row met: dr3_midpulse_lost 0, dr3_second_event 0.21 mV (0.20 at tt) |
| walk (`--corner tt -j 1`) | 49.1 ns (500 ns ramp; at most 20); ss_hot 69.9 ns (commit 3458b3f) |
| power (whole CI run of commit f3d8a3f) | 341.82 uW at both 0.5 and 1 us while the channel waits for events, TRIM code 15 (at most 360); 337.88 and 338.64 uW averaged over a 20 us cycle with one 50 fC event |
