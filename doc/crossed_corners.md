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

Every figure below is from one run of each bench at each crossing on the cells of commit 4b58d57
(the charge amplifier's load M4 over a W 1.5 diode, the bias block's cascode-gate diode W 0.5, the
TAC's OTA1 pair W 1.5 L 6, on top of the shaper's and the baseline holder's cells of commit
7312c80):
`signoff sim doc/crossed/crossed_corners.toml startup tac_slope blh_base pz_under noise shape stab
pkd_hold margin function --corner C --samples 0 -j 3`; the rows of the peak detector's benches
(stab's pm_pkd, pkd_hold, margin) again on the cells of commit b3ab294, whose peak detector's
cascode bias diode Mcn is L 16 (`signoff sim doc/crossed/crossed_corners.toml margin pkd_hold
stab --corner C --samples 0 -j 1`). The stability bench holds each loop with only its own
blocks; pkd_hold holds the drawn peak detector alone; margin and function hold the whole channel.
Limits are the locked rows' or the project's where a row reads the figure.

| block (bench) | x_ss_lowrc | x_ff_hot_lowv | x_ff_highrc |
|---|---|---|---|
| bias (startup: t_bias_us, row at most 50) | 11.74 | 10.64 | 9.93 |
| TAC (tac_slope: slope mV/ns; top V) | 0.164; 1.28 | 0.141; 1.17 | 0.087; 1.02 |
| baseline holder (blh_base: vsh - VBLR, mV, 0 and 1 nA, both speeds) | +0.02 to +0.03 | +0.05 to +0.07 | -0.02 to -0.00 |
| pole-zero (pz_under: undershoot %, fast / ramp) | 1.70 / 1.55 | 1.64 / 1.51 | 1.16 / 1.12 |
| front end (noise: TAU code, calibrated peaking ns, gain mV/fC, enc_e, row at most 400) | 7, 1030, 6.89, 221 | 5, 982, 6.56, 280 | 0, 1058, 4.93, 355 |
| shaper (shape: tpeak_10 / tpeak_05 ns at the calibrated code, rows 900 to 1100 / 450 to 550) | 1030 / 484 | 982 / 485 | 1058 / **564** |
| loops (stab: pm_pkd, worst case, row at least 45 deg; Mcn L 16) | 46.9 | 57.5 | 63.8 |
| loops (stab: the other six rows, worst, deg) | 52.0 (shaper 1) | 51.3 (shaper 1) | 55.7 (shaper 1) |
| peak detector (pkd_hold: pf_walk_ns; held_inl_pct; pf's resting margin mV; Mcn L 16) | 65.7; 0.067; 15.9 | 102.8; 0.222; 29.4 | 43.4; 0.046; 33.7 |
| saturation (margin: least at rest / full scale, mV, rows at least 50; Mcn L 16) | **35.5** (TAC M1B) / **30.9** (peak detector Mct) | 73.6 / 65.5 | 71.2 / 58.7 |
| saturation, blocks read by name (margin, mV) | **35.5 / 35.5** (TAC M1B) | 73.6 / 65.5 | 71.2 / 58.7 |
| whole channel (function: events of 12) | 12 | 12 | **11** |

## Misses and what was done

- **x_ff_highrc, the 0.5 us setting at the trim's end**: fast transistors with high resistors
  and capacitors at 85 C give the slowest shaping; at TAU code 0, the fastest, the 1 us setting
  reads 1058 ns (met) and the 0.5 us setting 564 ns against at most 550. The 0.5 us setting's
  time constants are a fixed fraction of the 1 us setting's, and the calibration sets the code at
  1 us, so the fixed delay of the charge amplifier and the four amplifiers (larger at this
  crossing) shows at 0.5 us. A TAU bank of 0.54 to 1.345 reaches this crossing but costs an event
  at ss_cold (doc/failures.md, "Shaper mirrors at ff_hot"). The same cause loses one function
  event there: the 2 fC ramp at 0.5 us peaks 6.6 mV over VBLR (gain 4.93 mV/fC at code 0, and
  the ramp's ballistic deficit at 0.5 us), against the bench's VTH 6 mV over VBLR, and disc does
  not fire. Open: signoff/pending, crossed_ff_highrc. A row cannot hold this crossing (a row's
  `at` sets deck parameters, not the kit's resistor and capacitor corners).
- **Saturation margins at the crossings.** With the drawn peak detector's cascode bias diode at L
  16 both fast crossings keep 58.7 mV or more (its mirror read -26.9 and -24.3 mV before, as at
  the locked corners). At x_ss_lowrc the least are the TAC's OTA1 input M1B (35.5 mV,
  67 at ss_cold: the low resistors raise the string current and lower M1B's drain), the peak
  detector's comparator tail Mct (30.9 mV at vsh's peak) and the shaper A2's tail (38.7 mV once
  M1B is out of the way: the TAC's pair at W 1 L 9 was tried and gave 38.7 there, so it was not
  kept). Every block works there: function 12 of 12. Open: signoff/pending, crossed_ss_lowrc.
- **pf's walk on the peak detector alone** is 42 to 102 ns at the crossings, like the locked
  corners' (pkd_pf_walk and walk are in signoff/pending).
- The crossing at 1.7 V with fast transistors is kept as the project row pm_pkd_ff_hot_1v7 (ff_hot
  at 1.7 V); the other two pair the passives against the transistors and are run here only.
- Every other block works at the three crossings and every other row that its bench reads is met.
