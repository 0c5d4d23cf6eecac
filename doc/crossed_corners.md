# Crossed corners

The locked corners pair slow transistors with high resistors and capacitors and fast ones with
low. The specification's ranges (1.7 to 1.9 V, -20 to 85 C, the kit's process and passive
corners) also allow crossings that no locked corner covers. Three of them were run outside CI,
each block's shortest bench once, with the configuration `doc/crossed/crossed_corners.toml`
(the channel's configuration plus these corners):

| corner | transistors | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| x_ss_lowrc | ss | 1.7 V | -20 C | low |
| x_ff_hot_lowv | ff | 1.7 V | 85 C | low |
| x_ff_highrc | ff | 1.9 V | 85 C | high |

Command: `signoff sim doc/crossed/crossed_corners.toml BENCH --corner C --samples 0 -j 1`.
The locked corners stay as they are; nothing here gates CI.

## What each block did

Runs on commit d2ac1de (second-cut front end; A1's tail was 24 uA there, 20 uA now) for the
front-end benches, startup and tac_slope; the stability bench and pkd_hold on commit 56f90c1 (the
second-cut front end and peak detector, the peak detector drawn and extracted). Limits are the locked rows' where a row
reads the figure.

| block (bench) | x_ss_lowrc | x_ff_hot_lowv | x_ff_highrc |
|---|---|---|---|
| bias (startup: t_bias_us, row at most 50) | 11.75 | 10.65 | 9.94 |
| TAC (tac_slope: slope mV/ns; top V) | 0.164; 1.28 | 0.141; 1.17 | 0.087; 1.02 |
| baseline holder (blh_base: vsh - VBLR, mV, 0 and 1 nA, both speeds) | +0.02 to +0.18 | -0.41 to +0.39 | -0.41 to +0.41 |
| pole-zero (pz_under: undershoot %, fast / ramp) | 1.05 / 0.82 | 2.49 / 2.34 | 2.18 / 2.13 |
| front end (noise: TAU code, calibrated peaking ns, gain mV/fC, enc_e, row at most 400) | 7, 1025, 6.91, 216 | 4, 975, 5.87, 295 | **0, 1156**, 4.54, 366 |
| shaper (shape: tpeak_10 / tpeak_05 ns at the calibrated code) | 1025 / 478 | not run | not run |
| loops (stab, commit 56f90c1: pm_pkd, worst case, row at least 45 deg) | **-14.8** | **32.3** | **41.4** |
| loops (stab, commit 56f90c1: the other six rows) | 52.1 to 99.6, met | 60.2 to 100.7, met | 63.8 to 94.0, met |
| peak detector (pkd_hold, commit 56f90c1: pf_walk_ns; held_inl_pct) | 7.9; 0.095 | 12.0; 0.024 | 17.7; 0.017 |

CPU time: startup 12 to 15 s, tac_slope 5 s, blh_base 8 to 13 s, pz_under 13 to 16 s, noise 19
to 29 s, shape 124 s, stab 38 to 56 s, pkd_hold 18 to 21 s a crossing.

## Misses and what was done

- **x_ff_highrc, the TAU trim runs out**: fast transistors with high resistors and capacitors at
  85 C give the 1 us setting's slowest shaping; at TAU code 0, the fastest, the calibration reads
  1156 ns, outside the tpeak_10 row's 900 to 1100 ns, and the gain falls to 4.54 mV/fC. The
  trim's range (0.63 to 1.33 of code 3's time constants) covers the locked corners (codes 0 to
  6) but not this crossing. Not mended yet: listed in signoff/pending (crossed_ff_highrc).
- **Peak-detector loop, drawn block**: pm_pkd -14.8, 32.3 and 41.4 deg at the three crossings,
  each at Mh's lowest tracking currents (2 nA to 0.1 uA); the same drawn block reads 11.3 deg at
  tt (signoff sim stab, commit 56f90c1), where the schematic read 55 deg: the extracted wiring on
  the loop's node x (about 22 fF beside 13 fF of devices) lowers its pole at low currents. Not
  mended yet: the row pm_pkd is in signoff/pending, and the crossings with it
  (crossed_pkd_loop).
- **The second-cut front end finds its operating point at x_ss_lowrc** (the first cut's
  stability deck did not, commit 400f643), and every other loop is met at the three crossings.
