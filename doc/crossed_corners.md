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

Front-end benches, startup and tac_slope on commit d2ac1de (the second-cut front end, which is
the main line's; A1's tail W 48 there, W 40 now, 12.6 uA at tt); the stability bench and pkd_hold on commit
245f7b4 (the third-cut peak detector, drawn and extracted; its loop deck and pkd_hold hold the
peak detector without the front end). Limits are the locked rows' where a row reads the figure.

| block (bench) | x_ss_lowrc | x_ff_hot_lowv | x_ff_highrc |
|---|---|---|---|
| bias (startup: t_bias_us, row at most 50) | 11.75 | 10.65 | 9.94 |
| TAC (tac_slope: slope mV/ns; top V) | 0.164; 1.28 | 0.141; 1.17 | 0.087; 1.02 |
| baseline holder (blh_base: vsh - VBLR, mV, 0 and 1 nA, both speeds) | +0.02 to +0.18 | -0.41 to +0.39 | -0.41 to +0.41 |
| pole-zero (pz_under: undershoot %, fast / ramp) | 1.05 / 0.82 | 2.49 / 2.34 | 2.18 / 2.13 |
| front end (noise: TAU code, calibrated peaking ns, gain mV/fC, enc_e, row at most 400) | 7, 1025, 6.91, 216 | 4, 975, 5.87, 295 | **0, 1156**, 4.54, 366 |
| shaper (shape: tpeak_10 / tpeak_05 ns at the calibrated code) | 1025 / 478 | not run | not run |
| loops (stab, commit 245f7b4: pm_pkd, worst case, row at least 45 deg) | 47.6 | 57.7 | 63.8 |
| loops (stab, commit 245f7b4: the other six rows, worst) | 51.6 | 50.8 | 55.1 |
| loops (stab, commit f50059c, A3's and A4's output stages at 5.5 uA: the other six rows, worst) | 52.0 | 59.2 | 62.6 |
| peak detector (pkd_hold, commit 245f7b4: pf_walk_ns; held_inl_pct) | 65.6; 0.067 | 101.9; 0.216 | 42.5; 0.044 |

The commit 245f7b4 runs held the third-cut front end (branch fe3), which does not bear on the
peak detector's loop deck or pkd_hold. CPU time (CPU-s a crossing): startup 12 to 15, tac_slope 5,
blh_base 8 to 13, pz_under 13 to 16, noise 19 to 29, shape 124, stab 43 to 61, pkd_hold 25 to 31.

## Misses and what was done

- **x_ff_highrc, the TAU trim runs out**: fast transistors with high resistors and capacitors at
  85 C give the 1 us setting's slowest shaping; at TAU code 0, the fastest, the calibration reads
  1156 ns, outside the tpeak_10 row's 900 to 1100 ns, and the gain falls to 4.54 mV/fC. The
  trim's range (0.63 to 1.33 of code 3's time constants) covers the locked corners (codes 0 to
  6) but not this crossing. A third-cut front end with a TAU factor of 0.54 to 1.345 reads code
  0, 962 / 527 ns there (`signoff sim doc/crossed/crossed_corners.toml shape --corner
  x_ff_highrc --samples 0 -j 1`, branch fe3), but it is held back from the main line (it lost
  small events after RST at ss_cold, doc/failures.md). Open: signoff/pending, crossed_ff_highrc.
  A row cannot hold this crossing (a row's `at` sets deck parameters, not the kit's resistor and
  capacitor corners).
- **The drawn peak detector's loop** read -14.8, 32.3 and 41.4 deg at the three crossings on the
  second cut (commit 56f90c1). Mended in its third cut (the x-to-vh coupling drawn away, a
  current-limited diode copy of Mh on x): 47.6, 57.7 and 63.8 deg. The crossing at 1.7 V with
  fast transistors is kept as the project row pm_pkd_ff_hot_1v7 (ff_hot at 1.7 V); the other
  two pair the passives against the transistors and are run here only.
- **pf's walk on the peak detector alone** is 42 to 102 ns at the crossings, like the locked
  corners' (pkd_pf_walk and walk are in signoff/pending).
- The second-cut front end finds its operating point at x_ss_lowrc (the first cut's stability
  deck did not, commit 400f643), and every other loop is met at the three crossings.
