# pkd: peak detector with peak-found timing (third cut), datasheet

`cells/pkd.spice` (schematic), `layout/pkd.tcl` (drawn, `doc/pkd_layout.png`), 2 pF MIM hold
capacitor Ch, SKY130, 1.8 V. Every figure below is of the drawn block, extracted by signoff
(capacitance only), with the schematic and layout of commit 3458b3f and the benches of commit
88dd1cc; each names the command and corner that made it.

## Pins

| Pin | Dir | Function |
|---|---|---|
| vin | in | shaped signal, baseline 0.70 V, top up to 1.36 V |
| trk | in | 1: vh follows vin both ways (tracking sinks on) |
| hld | in | 1: Mh off, Ch holds |
| vh | out | held voltage (to the PK_OUT buffer) |
| pf | out | peak found: high while Mh carries less than I_PF (9 to 22 nA over the corners, 14 nA at tt) |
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
| tt | 53.1 (0.68 MHz) | 56.9 (4.4 MHz) | 64.0 (14 MHz) | 74.1 (22 MHz) | 79.9 (25 MHz) |
| ss_cold | 54.5 (0.58 MHz) | 55.2 (4.3 MHz) | 65.1 (13 MHz) | 72.4 (17 MHz) | 76.2 (16 MHz) |
| ss_hot | 65.6 (0.47 MHz) | 60.8 (3.5 MHz) | 67.1 (11 MHz) | 78.9 (17 MHz) | 85.6 (19 MHz) |
| ff_cold | 49.1 (0.83 MHz) | 53.3 (5.8 MHz) | 60.8 (18 MHz) | 68.9 (27 MHz) | 73.6 (32 MHz) |
| ff_hot | 80.8 (0.33 MHz) | 57.9 (4.5 MHz) | 58.8 (15 MHz) | 67.8 (23 MHz) | 74.1 (28 MHz) |
| x_ss_lowrc | 47.2 (0.83 MHz) | 50.2 (5.8 MHz) | 54.6 (18 MHz) | 61.7 (26 MHz) | 65.4 (29 MHz) |
| x_ff_hot_lowv | 79.5 (0.36 MHz) | 57.6 (4.4 MHz) | 58.6 (14 MHz) | 67.9 (21 MHz) | 74.4 (26 MHz) |
| x_ff_highrc | 76.8 (0.34 MHz) | 63.8 (3.4 MHz) | 70.6 (11 MHz) | 82.4 (17 MHz) | 89.2 (21 MHz) |

The price of the margin is the loop's speed at nA (crossover 0.3 to 0.8 MHz at 2 nA): pf comes
later after a small pulse's peak than after a large one's (below).

## Held value and pf timing, block alone

`signoff run -j 2 signoff/pkd.toml` (DRC 0, LVS match, the planted layout fault caught); bench
pkd_inl, fast 1 us shape at 12 to 600 mV and the 500 ns ramp shape at 12 to 600 mV:

| corner | INL (% FS) | t_pf - t_peak at 5 fC (ns) | at 100 fC (ns) | 5 less 100 fC (ns) | held error (mV) |
|---|---|---|---|---|---|
| tt | 0.066 | 93.7 | 72.5 | 21.2 | 0.16 to 2.25 |
| ss_cold | 0.082 | 140.4 | 83.2 | 57.3 | -0.16 to 1.93 |
| ss_hot | 0.053 | 135.5 | 85.1 | 50.4 | -0.41 to 1.97 |
| ff_cold | 0.059 | 42.1 | 59.0 | -16.8 | 0.58 to 2.39 |
| ff_hot | 0.036 | 36.1 | 63.1 | -27.1 | 0.82 to 2.61 |

Rows: pkd_inl (at most 1%) met; pkd_tpf_walk (-20 to 20 ns) missed at tt, ss_cold, ss_hot and
ff_hot.

Mismatch, 30 fixed-seed samples at tt (`signoff sim signoff/kazan_anode.toml pkd_hold --corner tt
--samples 30 -j 1`): held INL mean + 3 sigma 0.110% (row pkd_held_inl, at most 0.5, met); pf's
walk over 5 to 100 fC mean + 3 sigma 53.0 ns (row pkd_pf_walk, at most 20, missed); pf delay
sigma 18.0 ns at 5 fC; held error sigma 0.47 mV at 100 fC.

## In the channel (tt unless named)

| bench, command | figure |
|---|---|
| function (`--corner tt -j 1`) | 10 of 12 events: both 2 fC events at 0.5 us lost, pf 172 and 177 ns after vsh's maximum (at most 150) |
| walk (`--corner tt -j 1`) | 49.3 ns (500 ns ramp; at most 20) |
| sequences (`--corner ss_cold -j 1`) | dr3_midpulse_lost 1, dr3_second_event 2.99 mV (at most 1.2); the other six rows met |
| power (`--corner tt -j 1`) | 356.27 and 357.32 uW at 0.5 and 1 us (at most 360; 0.27 and 0.22 uW more than the second cut) |
