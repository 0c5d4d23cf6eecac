# Shaper and noise plan (second cut of the front end)

This plan replaces the shaper of the first cut (a CR, a real pole and one complex pair, written by
`scripts/gen_shaper.py`) with the specification's two complex-pole sections, hand-written, and
changes the charge amplifier for noise. It is a plan: no circuit below has been built or
simulated as a whole. Every figure is a hand calculation unless it names the run that gave it.
It is to be reviewed (headroom at ss_cold, range at 100 fC, stability, noise, power) before the
circuit is built.

What stays: the shaper's ports (`in out vblr blh tp tau2 tau1 tau0 bias vmf vdd vss`), vsh's
baseline at VBLR (0.70 V) and its gain of 6 mV/fC (100 fC = 600 mV), the baseline holder's
injection point (the CR amplifier's summing node, port `blh`), the TP and TAU pins and their
meaning, the bias block's 1 uA a block, M1 (size and current), the folded cascode. The `vmf` port
keeps its name and now carries the gate of the new reset device and its copies.

## 1. Starting point (measured)

Noise of the first cut by part, from ngspice's per-device noise spectra (`noise v(vsh) Ifast dec
20 1k 100meg 1`, whose noise1 plot holds one spectrum a noise generator), the noise bench's circuit
and TAU code, integrated over 1 kHz to 100 MHz and divided by the bench's gain per electron.
Runs made for this plan: `signoff sim signoff/kazan_anode.toml noise --corner tt` (and ss_hot),
then the same circuit at the bench's TAU code (3 at tt, 0 at ss_hot) with the summary points; the parts sum in quadrature to the bench's enc_e
(353.9 e at tt, 404.5 e at ss_hot against the bench's 353.6 and 405.7).

| part (e rms, 1 us, 3 pF, 1 nA) | tt | ss_hot |
|---|---:|---:|
| M1 channel white / 1/f | 121 / 49 | 150 / 53 |
| reset device Mf (three lvt NMOS, linear region) | 130 | 107 |
| leakage 2qI (the bench's source) | 74 | 71 |
| csa fold sink, cascode, load, bias chain | 127 | 136 |
| bias block | 58 | 46 |
| shaper: A1 (telescopic charge amplifier) | 127 | 160 |
| shaper: BUF follower | 99 | 126 |
| shaper: real pole Rd, CR amplifier A2, Rf, Rz | 126 | 160 |
| shaper: Sallen-Key pair, its amplifier, Ro/Co | 140 | 173 |
| shaper: PZ copies of Mf | 55 | 46 |
| BLH; VBLR's 1 kOhm bench source; shaper bias | 30; 17; 29 | 29; 22; 25 |
| total | 354 | 405 |

Three findings fix the plan:

- The shaper is 255 e of the 354 at tt (316 of 405 at ss_hot) behind a front end of 1 mV/fC.
  Its largest group is the last section: its amplifier's and divider's white noise reaches vsh
  over the amplifier's whole closed-loop bandwidth (the 5 kOhm / 4 pF output filter sits at
  8 MHz, ten times the shaping band).
- Mf in its linear region is 130 e against the leakage's 74 e at tt: its noise power is 3.1 times
  the leakage's, as the weak-inversion relation 2q(If + Ir) predicts at 15 to 20 mV.
- The cascode gate of the charge amplifier carries the bias chain's noise: the same tt run with
  1 nF added on `vcas` (a test only) took the csa group from 127 to 105 e and the bias block from
  58 to 31 e (total 343 e); 1 nF on `nbp` took the csa group to 112 e, on `vmf` it changed
  nothing.

A white voltage noise e (V/sqrt(Hz)) at a node where a charge makes a step of A (V per electron),
ahead of the whole shaping, gives ENC = e · sqrt(Fv/(2 tp)) / A, with Fv the shape's series index
below (2.34 for the chosen poles): ENC = 1080 · e / A at 1 us. Checked against the table: M1's
3.8 nV/sqrt(Hz) at its gate, times Ctot/Cf = 5.1, over A = 0.16 uV/e at vcsa, gives about 130 e (the
run: 121 e).

## 2. Chain and level plan

```
 IN ─[CSA Cf 0.5 pF, PMOS reset Mf saturated]─vcsa─┬─[6 x (Cf ∥ Mf copy)]─s1─[A1: C1 2 pF ∥ R1 10 MOhm]─v1
                                                   │                                   (telescopic + class-AB follower)
 v1 ─Rd─d─Cd─┬─n2 (port blh: BLH current in) ─[A2: Cfb ∥ Rf, ref VBLR]─a2        real pole Rd·Cd, CR Rf·Cfb
 v1 ─Rz──────┘                                                                   PZ2: (Rz + Rd)·Cd = R1·C1
 a2 ─[§1: Sallen-Key, pair 1, gain K1 = 1.746, divider to VBLR]─o1
 o1 ─[§2: Sallen-Key, pair 2, unity; vsh taken at its capacitor node y2]─vsh ─► disc, pkd, blh
```

Order 6: the CR's zero and pole, the real pole, two complex pairs. Every amplifier's own white
noise is low-passed by a section after it; the last amplifier (A4) drives only the feedback
capacitor of §2, and vsh is the node of §2's grounded capacitor, where A4's noise arrives through
the section's own second-order roll-off. That removes the output filter and its 8 MHz noise band.

Charge gain per stage (design values; the MIM corners move Cf by -11/+11.5% and with it G, as
today, since every later gain is a ratio):

| stage | gain | level for 100 fC (tt) |
|---|---|---|
| CSA | 1/Cf = 2 mV/fC (Cf 0.5 pF) | vcsa step +200 mV |
| PZ + A1 | N·Cf/C1 = 6 x 0.5 / 2 = 1.5 (inverting) | v1 step -300 mV (-3 mV/fC, 0.48 uV/e) |
| real pole + CR (A2) | Cd/Cfb = 20 / 4 = 5.0 (inverting), shape 0.368 | a2 peak +552 mV |
| §1 (pair 1) | K1 = 1 + Rb1/Ra1 = 1.746 | o1 peak +650 mV |
| §2 (pair 2) | 1 at y2 | vsh peak +600 mV |

G = 2 x 1.5 x 5.0 x 1.746 x 0.229 = 6.00 mV/fC, with 0.229 the peak of the whole shape's response
to a unit step at the CR's input, with the CR's gain and the sections' DC gains taken as 1
(section 3; checked by summing the poles' residues). Why these splits: v1 may fall at
most about 0.3 V at ss_cold (section 5), so A1's gain is 1.5; a2 may rise at most about 0.55 V
above VBLR at 1.7 V, so Cd/Cfb is 5; the rest is §1's gain, whose noise §2 then filters.

## 3. Poles, sections, banks and trim

Pole set (found for this plan by a short numerical search over two real poles and two pairs,
weighting series noise 2:1 over parallel as in the ss_hot breakdown, with no undershoot), in units
of 1/tp:

| | position | Q | at 1 us (TP=1) | at 0.5 us (TP=0, ideal) |
|---|---|---|---|---|
| CR pole Rf·Cfb | 4.170 | - | tau 239.8 ns | 119.9 ns |
| real pole Rd·Cd | 4.170 | - | tau 239.8 ns | 119.9 ns |
| §1 pair | w0 4.795 | 0.53 | f0 763 kHz | 1.53 MHz |
| §2 pair | w0 5.421 | 0.66 | f0 863 kHz | 1.73 MHz |

Shape of this set (ideal): step peak factor 0.229; FWHM 0.98 tp; back within 1% at 2.76 tp; no
undershoot; series index Fv = 2.34 and parallel index Fi = 0.74 (integral of h'^2 and of h^2 over
the peak squared, tp = 1); ballistic deficit for a 500 ns ramp 5.7% at 1 us and 19.6% at 0.5 us.
For comparison, an ideal CR-RC4 of the same peaking time: Fv 2.05, Fi 0.90, deficit 14.3% at
0.5 us; a five-pole complex set (real pole and two pairs of Q 0.54 and 0.74): Fv 2.26, Fi 0.78,
17.7%. Two complex sections give a narrower pulse than CR-RC4 at the same peaking time; the
19.6% is that set's own deficit. The target on transistors is at most 2 points more (21.6%) at
0.5 us, where the first cut lost 23% (an ideal CR-RC4: 14%).

Element values at 1 us, time-constant factor 1.00 (TAU sets 0.63 to 1.33, below):

- A1: N = 6 legs of Cf (0.5 pF) and an Mf copy; C1 = 2.0 pF; R1 = 10 MOhm (res_high_po,
  decay R1·C1 = 20 us).
- Real pole and CR: Rd = 12.0 kOhm, Cd = 20 pF, Rf = 60.0 kOhm, Cfb = 4.0 pF;
  PZ2: Rz = R1·C1/Cd - Rd = 988 kOhm.
- §1, non-inverting Sallen-Key, equal resistors R = 40 kOhm, C1s = 4.19 pF (from the middle node
  to o1), C2s = 6.48 pF (from the amplifier's input to vss), C1s/C2s = 0.647 from
  1/Q = 2/x + (1 - K1)x, x = sqrt(C1s/C2s); divider Ra1 = 50 kOhm to VBLR, Rb1 = 37.3 kOhm.
  Q's sensitivity to K1: 0.23 per unit (1% of K1 moves Q by 0.8%).
- §2, unity Sallen-Key, R = 40 kOhm, C1s = 6.09 pF, C2s = 3.49 pF in all, of which about 0.4 pF
  is vsh's load (disc and pkd inputs, BLH input, wire), so the MIM is 3.1 pF; C1s/C2s = 4Q^2.

TP (the capacitor bank for the two speeds): every time constant is multiplied by k for 0.5 us.
In both Sallen-Key sections TP switches capacitors (a part of each C1s and C2s, bottom plate to
vss for C2s, at the low-impedance o1/o2 side for C1s). The real pole and the CR keep Cd and Cfb
(their ratio is the gain, and Cd sets PZ2) and get a parallel resistor branch: R ∥ (R·k/(1-k)),
a TG in series with the branch, so Ron adds under 1% to the pair. k is not 0.5: the amplifiers
add a delay d that does not scale (section 6), so k = (500 ns - d)/(1000 ns - d); with d = 80 ns
at tt, k = 0.457. It is fixed from the tt shape run and kept; a corner spread of d of 60 to
110 ns then moves the 0.5 us peaking time by 0.54·(d - 80 ns), under 17 ns.

TAU[2:0], geometric: factor(c) = 0.63 · (1 + 0.12 b0 + 0.2544 b1) · (1 + 0.5393 b2) =
0.630, 0.706, 0.790, 0.866, 0.970, 1.086, 1.216, 1.333 for codes 0 to 7 (steps 9.6 to 12%; within
1.2% of a geometric series). b0 and b1 are series resistor segments in Rd, Rf (both TP branches)
and the four Sallen-Key resistors, shorted by wide TGs (20/40 um, about 0.3 kOhm at their
levels, counted in the segment values); b2 switches capacitors: a 0.5393 part of each
Sallen-Key capacitor, of Cd and of Cfb together (ratio kept), with a parallel branch on Rz so
that PZ2 holds (the switch's Ron is nothing against Rz's 1 MOhm). Gain is independent of TP
and TAU by construction (capacitor ratios, one resistor ratio in §1), apart from the amplifiers'
finite loop gain.

Switches against the bank: Ron·C at most 2.5 ns for every switched capacitor that is on, that is
at most 2.4% of the shortest time constant it serves (0.5 us with b2 = 1: 0.457 x 0.97 x 240 ns =
106 ns). C2s parts: NMOS to vss at their bottom plates, W 4 L 0.15 (about 0.5 kOhm with the gate
at VDD and the source at 0 V). C1s parts: TGs 8/16 um on the o1 and o2 side (about 0.8 kOhm at
0.7 to 1.4 V; the largest switched part, 3.2 pF, gives 2.5 ns). Cd and Cfb parts (up to 7 pF):
TGs 20/40 um on the summing-node side, at VBLR's fixed level (about 0.3 kOhm, 2.1 ns). Resistor
segments: the same 20/40 um TGs (0.3 kOhm, counted in the segment values; against the smallest
switched resistor, Rd's 12 kOhm, their corner spread of +-50% moves the time constant by +-1.3%).
The TGs' junctions (about 20 fF) sit on summing nodes, bottom plates or low-impedance outputs.

Room: RC of res_high_po and MIM spans 0.74 (ff_cold) to 1.31 (ss_hot) of nominal; with d/1000 ns
of about 8%, the code needed at 1 us lies at a factor 0.70 (ss_hot) to 1.24 (ff_cold), so ss_hot
uses code 1 (0.706; code 0 below it), tt code 3 or 4, and ff_cold code 6 (1.216; code 7
above it). Today's linear 0.70 + 0.101c left neither room. Calibration residue: at most half a step, 6%, so the 1 us
peaking time lands in 940 to 1060 ns and the 0.5 us one in 460 to 545 ns (TAU residue and the d
spread together).

Capacitor area (MIM, all of each bank, TP=1): about 115 pF in the shaper (Cd and Cfb 37, the
Sallen-Key banks 31, PZ legs, C1, bias filters) and 25 pF in the csa: about 0.07 mm^2 at
2 fF/um^2.

## 4. Charge amplifier changes (noise)

- **Cf 0.5 pF** (cap_mim_m3_1 15.8 x 15.8 um). Ctot at the input falls from about 5.1 to 4.6 pF
  (3 pF, M1's 0.86 pF, Cf, about 0.2 pF of M1's Cgd and wiring): M1's series noise by 0.9; and
  every source after the CSA counts half as much against the doubled gain.
- **Reset: one PMOS lvt stack, saturated at the leakage** (the self-adaptive continuous reset of
  "Advanced Readout ASICs for Multi-Element CdZnTe Sensors", front-end section, in this
  channel's polarity). The leakage draws current out of IN, so the reset supplies it from vcsa:
  a PMOS with its source (and its n-well) on vcsa and its drain on IN. A signal raises vcsa, hence
  Vsg, hence the reset current: negative feedback through the source, not through Vds, so the
  device may sit in saturation (an NMOS with its source on IN could not: saturated, it would not
  see vcsa at all). Mf: eight pfet_01v8_lvt W 0.42 L 16 in series in one well (L/W 305).
  Measured for this plan (DC sweep of that stack alone, kit corner headers as signoff writes
  them): Vsg at 1 nA = 0.541 V tt, 0.724 V ss_cold, 0.337 V ff_hot; 153 to 163 mV per decade
  from 0.1 to 1 nA and 258 to 308 mV per decade above: past weak inversion at 1 nA. Saturated, its
  drain noise is at most the 2qI of weak inversion and less the deeper it is in inversion; the
  budget takes 2qI (the leakage's own share), not less. An ngspice .noise of that stack alone
  at 1 nA and Vsd 0.25 V gave a drain noise current of 0.42 to 0.53 (tt) and 0.50 to 0.66
  (ss_hot) of 2qI over 100 to 300 kHz: about 0.7 to 0.8 of the leakage's share in ENC. The regular pfet_01v8 stack needs
  0.95 V (tt) and 1.00 V (ss_cold), which would put the gate below VSS at ss_cold.
  Gate (port vmf): a diode-connected replica stack at I_ref = 1 nA whose source sits at
  rep + V_off, rep being the existing M1 replica diode (IN's level) and V_off = 0.22 V from 1 uA
  in 220 kOhm of res_high_po (0.16 to 0.29 V over the resistor corners). At a leakage equal to
  I_ref, vcsa sits V_off above IN; the replica's 1/gm (about 70 MOhm) with the existing 5 pF on
  vmf filters its noise below 0.5 kHz, and what is left is common to Mf and its copies and cancels
  through the pole-zero network. I_ref is not critical: 1 nA +-50% moves Vsd(Mf) by +-29 mV.
  vmf: tt 0.83 + 0.22 - 0.54 = 0.51 V; ss_cold 0.63 + 0.22 - 0.72 = 0.13 V (the replica's nA
  sink must work with 0.13 V across it: an NMOS in weak inversion needs about 0.1 V); ff_hot
  1.06 + 0.22 - 0.34 = 0.94 V.
  Leakage range: at 1 nA Vsd = V_off; at 0.1 nA about 0.06 V (Mf leaves saturation, noise rises
  towards 2q(If + Ir) of a current ten times smaller: no worse than the first cut's at 1 nA); at
  0 nA vcsa settles at IN's level and Mf's conductance, about 2 nS, sets a decay of about 0.2 ms.
  Decay at 1 nA: gm = 1 nA / 71 mV = 14 nS, Cf/gm = 35 us; 100 fC events at 1 kHz shift vcsa by
  Q·rate/gm = 7 mV. A 100 fC step (200 mV) raises Mf's current about six-fold (not the
  exponential of weak inversion), so the charge Mf returns within the shaping window is a small
  part of Q; the copies carry the same current ratio, so the pole-zero cancellation holds at
  every amplitude.
- **PZ copies**: six of the same stack, source and well on vcsa, drain on s1, gate on vmf.
  s1 is held at IN's level by A1's input (a scaled copy of M1, as today), so each copy sits at the
  same Vsd as Mf; saturated, a few mV of difference between s1 and IN moves the copies' current
  by well under 1%. Their noise reaches the input as at most 2qI/N: 30 e.
- **Quiet cascode gate**: the cascode gate filter becomes 10 MOhm with 10 pF (1.6 kHz; today
  1 MOhm with 2 pF, 80 kHz), which the test run above credits with 127 -> 105 e in the csa group
  and 58 -> 31 e in the bias block; no DC current flows in it.
- **Fold sink and load**: M3's degeneration from 3.8 to 6 kOhm (0.3 V at 53 uA; the fold node at
  ss_cold keeps 0.15 V for M3 to stay saturated: to be checked first in the build), and M4 at a
  lower gm/I (longer L). Target for the whole fold, load, cascode and bias chain: 65 e tt, 75 e
  ss_hot.
- vcsa's cascode room improves: vcsa now sits V_off above IN instead of 15 to 50 mV.

## 5. Levels and swings at the worst corners

DC with 0 and 1 nA; peaks for 100 fC fast (and the 500 ns ramp). Corner gains from the MIM
corners: slow (cap high) x0.90, fast (cap low) x1.13 on every step and peak. Ramp peaks: -6%
at 1 us, -21% at 0.5 us at vsh (less before the last sections). IN's level is today's (M1 kept):
0.63 V ss_cold, 1.06 V ff_hot.

| node | ss_cold (1.7 V, -20 C) DC 0 / 1 nA | ss_cold 100 fC fast | ff_hot (1.9 V, 85 C) DC 0 / 1 nA | ff_hot 100 fC fast | limit |
|---|---|---|---|---|---|
| IN | 0.63 | 0.63 | 1.06 | 1.06 | - |
| vcsa | 0.63 / 0.85 | +0.18: 1.03 | 1.06 / 1.28 (V_off 0.22; 1.35 with 0.29) | +0.226: 1.51 (1.58) | below VDD - 0.25 (M4): 1.45 / 1.65 |
| vmf | 0.13 | 0.13 | 0.94 | 0.94 | above about 0.1 V |
| s1 | 0.63 | 0.63 | 1.06 | 1.06 | - |
| v1 (s1 - 6 nA x R1) | 0.63 / 0.57 | -0.27: 0.30 | 1.06 / 1.00 | -0.34: 0.66 | above about 0.2 V (follower's sink) |
| A2 summing node | 0.70 (VBLR) | 0.70 | 0.70 | 0.70 | - |
| a2 | 0.70 | +0.50: 1.20 | 0.70 | +0.62: 1.32 | below VDD - 0.35 |
| o1 | 0.70 | +0.59: 1.29 | 0.70 | +0.73: 1.43 | below VDD - 0.35 |
| vsh (y2) | 0.70 | +0.54: 1.24 | 0.70 | +0.68: 1.38 | pkd: VDD - vh >= 0.2 |

The two tight ones: v1 at ss_cold (0.30 V against about 0.2 V, from 1 nA's 60 mV across R1 and
A1's 0.27 V swing) and vcsa at ff_hot (0.07 to 0.14 V below the load's limit). A 500 ns ramp
leaves vcsa about 10% lower at 1 nA (Mf conducts more while the ramp lasts). The first cut's
1.36 V top of vsh was set at 1.7 V; at ff_hot (1.9 V) vsh reaches 1.38 V, 0.52 V below VDD.

DC currents the BLH supplies at A2's node: (v1 - VBLR)/(Rz + Rd) = -130 nA (ss_cold, 1 nA) to
+360 nA (ff_hot, 0 nA) at TAU b2 = 0, and x1.54 with b2 = 1 (Rz in parallel), up to about
+550 nA at ff_cold, which uses codes 5 and 6. The BLH's range is +-375 nA today: its output
resistor goes from 1.2 to 0.6 MOhm (+-750 nA) and its second stage from 0.6 to 1.5 uA. Its
resistor's noise at A2's node, 4kT/0.6 MOhm, referred through the charge gain Cd·3 mV/fC = 60
(per fC), is 2.4% of 2qI: 11 e. The loop gain from the BLH to vsh scales with Rf·K1 (105 kOhm
against 245 kOhm today), so its crossover falls to about 60 to 150 Hz: slower, still an
integrator with 88 degrees.

## 6. Amplifiers

Closed-loop bandwidth at least 7 MHz at ss_cold for each (delay 1/(2 pi f) at most 23 ns);
phase margin at least 55 degrees designed (row: 45) at every corner, both speeds, every TAU
code's load. Loads counted: the section capacitors seen from each output, the next section's
input resistor, 5 fF of wire a node.

| amplifier | topology | current | gm, GBW, feedback factor | loop crossover, 2nd pole, delay |
|---|---|---|---|---|
| A1 (charge amp, CR input drive) | PMOS input at M1's density (W 95 L 0.6), PMOS cascode, NMOS sink with 0.2 V degeneration (gm/I under 7); output through a class-AB source follower (NMOS follower and PMOS push, 4 uA at rest, 30 uA peak into Rd) inside the C1 loop | 12 + 4 uA | gm 0.20 mS, Cc 1.2 pF at the high-impedance node: GBW 26 MHz; beta = C1/(C1 + N·Cf + 0.3 pF) = 0.38 | 10 MHz; follower pole 16 MHz (0.2 mS into 2.2 pF); 58 deg; 16 ns |
| A2 (CR, Cd/Cfb = 5) | two-stage Miller, lvt NMOS pair at VBLR, PMOS mirror, class-AB PMOS output with NMOS sink | 8 + 10 uA | gm1 0.10 mS a side, Cc 0.25 pF: GBW 64 MHz; beta = Cfb/(Cd + Cfb + 0.3 pF) = 0.165 | 10.5 MHz; 2nd pole 0.35 mS / 3.5 pF = 16 MHz, with Rz-Cc zero 60 deg; 15 ns |
| A3 (§1, K1 = 1.746) | two-stage, lvt NMOS pair (inputs 0.70 to 1.1 V), degenerated lvt PMOS mirror (today's Sallen-Key amplifier), class-AB output | 6 + 8 uA | gm1 75 uS a side, Cc 0.5 pF: GBW 24 MHz; beta 0.57 | 7 MHz (fixed by C1s 4.2 pF plus §2's input: 2nd pole 15 MHz); 23 ns |
| A4 (§2, unity, vsh at y2) | as A3 | 6 + 8 uA | GBW 7 MHz; beta 1 | 7 MHz (C1s 6.1 pF: 2nd pole 14 MHz with 0.28 mS); 23 ns |

Total d about 77 ns at tt (sum of the four), up to about 110 ns at ss_cold: against 50 to 150 ns
per amplifier today. Slewing: A1's follower must deliver Cd·dv/dt through Rd, at most
0.34 V / 12 kOhm = 28 uA for a fast 100 fC at ff_hot; A3 and A4 at most C1s x 0.7 V/100 ns, 30 to
45 uA at 0.5 us: hence class-AB outputs, whose quiescent currents are in the table.
The pkd's and disc's input charge lands on y2 (3.5 pF): the pkd's pair switching over after the
peak moves about 2 fC (today's figure on Ch), 0.6 mV, after the hold; the disc's Miller charge at
its edge, about 1 fC, 0.3 mV, the same at every amplitude.

## 7. Noise budget, 1 us, 3 pF, 1 nA (e rms)

The first cut's figures (section 1) scaled to the new gains and capacitances, and new parts from
the white-noise relation above; kT/C parts after the CR from sqrt(kT/C) times the gain that
follows, times about 0.8 for the filtering after them.

| part | tt | ss_hot | how |
|---|---:|---:|---|
| M1 white | 109 | 135 | x Ctot 4.6/5.1 |
| M1 1/f | 44 | 48 | x 0.9 |
| leakage (the bench's 2qI) | 74 | 71 | unchanged |
| Mf, saturated | 74 | 71 | at most 2qI |
| csa fold, load, cascode gate, bias chain | 65 | 75 | cascode gate filter, M3, M4 |
| PZ copies | 30 | 29 | at most 2qI/N, N = 6 |
| R1 10 MOhm at s1 | 27 | 29 | 4kT/R1/N^2 = 14% of 2qI |
| A1 | 55 | 68 | share (Cf + (C1 + Cin)/N)/Ctot = 0.19 against 0.28; degenerated sink |
| Rd 12 kOhm at v1 | 31 | 38 | 14 nV/sqrt(Hz) at 0.48 uV/e |
| A2 | 40 | 50 | 15 nV x (Cd + Cfb + Cin)/Cd = 18 nV at v1's level |
| Rf/Cfb | 47 | 52 | kT/4 pF = 32 uV x K1 x 0.8 |
| Rz, BLH resistor | 15 | 17 | 4kT/R at A2's node over the charge gain 60 |
| §1 resistors and A3 | 45 | 50 | kT/6.5 pF x K1 x 0.8; A3 x K1 over §2's band |
| §2 resistors and A4 | 32 | 36 | kT/3.5 pF at y2; A4 through §2's roll-off |
| shaper bias diodes (filtered) | 10 | 12 | as today |
| BLH amplifier, VBLR's bench source | 35 | 36 | as today |
| **total** | **207** | **234** | quadrature |

Against the row (400 e, the brief's aim 360 e worst) and the stretch (300 e at tt). Room: the
shaper's own parts (PZ copies down to the shaper's bias) are 113 e tt and 131 e ss_hot; they may
come out 2.3 times worse (303 e) before ss_hot reaches 360 e. If the reset stayed at the first cut's figure
(107 e at ss_hot), ss_hot would be 247 e. The path to 300 e at tt needs the Cf change and any one
of: the shaper at its plan, or the quiet cascode gate plus the saturated reset.

The noise bench gains the shares as figures (enc_m1_white_e, enc_m1_flicker_e, enc_mf_e,
enc_leak_e, enc_csa_fold_e, enc_shaper_e, enc_blh_e): `noise ... 1` writes one spectrum per noise
generator in the noise1 plot (V/sqrt(Hz), thermal and 1/f apart for each MOSFET); measure/enc.py
groups them by instance path, integrates each as it integrates the total, and fails if the groups
do not sum to the total within 1% or if a group is empty. About 10 s more a corner.

## 8. Power (1.8 V, 27 C)

The plan's currents, and the channel as built, waiting for events (RST low, tracking, TRIM code
15) at tt: each block's supply from `signoff sim signoff/kazan_anode.toml power_blocks --corner
tt` (a supply meter a block, cells of commit 64d00db), the shaper's amplifiers from their
operating points (the currents in cells/shaper.spice's comments).

| block | plan (uA) | as built (uA) |
|---|---:|---:|
| csa | 56 | 57.6 |
| shaper | 66 (A1 16, A2 18, A3 14, A4 14, bias and control 4) | 72.5 (A1 12.6 + 3.9, A2 16.6 + 12.2, A3 and A4 7.1 + 5.5 each, bias and control 2.0) |
| blh | 1.6 | 1.2 |
| disc, pkd, two outbufs, tac, bias | 60 | 58.6 |
| channel | 183.6 = 331 uW | 189.9 = 341.8 uW |

A2 runs at a 14 uA tail by width (16.6 in the kit's width-binned models) for the 45 MHz GBW that
item 2 of the review below needs, and A2's to A4's tails copy the 1 uA diode above their width
ratios; at their width ratios they cost 4 to 7 e of ENC and 8 to 13 ns at 0.5 us (doc/failures.md,
"Shaper tails at their width ratios"), so the drawn currents stand. 18 uW (5%) below the 360 uW
row at both speeds (TP changes no current).

## 9. Risks, in order

1. **Amplifier bandwidth against power.** The class-AB outputs and 7 to 10 MHz loops are the
   whole 20 uA increase; if a loop needs more (a 2nd pole lower than planned), the budget has
   29 uW. Fallback: larger section resistors (smaller capacitors) at the cost of the kT/C parts
   (each x1.4 for half the capacitance).
2. **v1 at ss_cold** (0.30 V at 100 fC with 1 nA, against about 0.2 V): 0.1 V. If A1's follower
   cannot pull that low, R1 goes to 6 MOhm (v1 +24 mV, R1's share 35 e).
3. **vcsa at ff_hot** (0.07 to 0.14 V under the load's limit), and the reset's gate at ss_cold
   (0.13 V). V_off is the one knob for both (lower helps the first, higher the second).
4. **Pole-zero matching of the saturated copies** under mismatch: each stack (W·L = 54 um^2) in
   moderate inversion has a current sigma of a few %; the PZ error charge is that fraction of the
   charge Mf returns within the shaping window (small at 1 us with a 35 us decay). The inl row runs
   without mismatch; a mismatch sample of the shape bench shows it.
5. **BLH range +-750 nA** with TAU b2 switching Rz: a TAU change steps the baseline for about the
   BLH's time constant (pins are static in use).
6. **Ballistic deficit** of the two complex sections (19.6% ideal at 0.5 us) against CR-RC4's
   14%: the 0.5 us setting of a 2 fC ramp peaks at about 9.5 mV against VTH 6 mV.
7. **The noise plan is scaled from the first cut's breakdown**, not simulated: each section's share
   is to be read from the new bench figures before the next section is built.

## 10. Build order, benches and effort

1. csa: Cf, PMOS reset and gate generator, cascode gate filter, M3/M4; noise and shape benches
   with today's shaper, its C1 doubled to keep G (expected about 230 to 260 e at tt from Cf,
   reset and cascode gate alone: today's shaper parts halve, A1's falls by 0.67).
2. shaper by hand, one subcircuit a section (A1 with PZ, real pole and CR, §1, §2), banks and TAU
   segments; scripts/gen_shaper.py removed; the bank values from a short calculation kept in this
   file's section 3.
3. shape bench prints, besides today's figures, the ramp deficit at 0.5 us (fast and 500 ns
   ramp at 100 fC) and d (the 1 us and 0.5 us peaking times give it).
4. stab: the four loops at both speeds (pm_shaper1, pm_shaper2 for §1 and §2; A1 and A2 printed).
5. BLH's range change; noise bench shares; function, inl, walk at tt, then the corners.

Expected effort: two to three days of design runs for the csa and the shaper blocks (most of it
the amplifiers' loops at five corners and both speeds), one day for the banks, TAU and the
benches' new figures, one for a whole CI run and the notes. CPU: noise and shape benches stay
under 1.5 minutes a corner (about 600 more MOSFET-level elements: switches and class-AB stages).

## 11. Findings of the review and their fixes

The plan was reviewed before the build (transistor checks of single devices and of the ideal
chain with the planned switches). Its five faults, the fix taken in the build, and the figure that
shows each fixed (runs named; `q` is the deck that signoff writes for one bench and corner):

1. **Switch dead zone at ss_cold.** Regular-Vt transmission gates reach 4.7 kOhm (20/40 um) and
   12 kOhm (8/16 um) at 0.9 to 1.0 V at ss_cold, where the signal passes; the ideal chain with
   them bent 50 fC by 3% of full scale. Fix: every switch in the signal path is lvt
   (nfet/pfet_01v8_lvt, L 0.35): 20/40 um for Rd's and Rf's segments, the TP branches and the
   Cd/Cfb parts, 8/16 um for the Sallen-Key segments and C1 parts (at most 0.32 and 0.81 kOhm at
   ss_cold in the review's Ron table). Shown by: the inl bench at tt, 0.12% (fast 0.10%, 500 ns
   ramp 0.12%, schematic peak detector); and at ss_cold, 1 us, code 1, a plain deck of the front
   end gives vsh peaks of 26.17 / 104.33 / 259.21 / 513.09 mV at 5 / 20 / 50 / 100 fC: 50 fC
   lies 2.4 mV (0.47% of full scale) above the 5-100 fC end-point line, against the review's
   3.0% with regular-Vt gates (its 100 fC peak is 48 ns late: large-signal limits at ss_cold).
2. **A2's feedback factor near 0.9 at its crossover** (Rd, not Cd, loads the summing node above
   Rd·Cd's corner). Fix, different from the review's (a slower A2 would have cost delay and, with
   a noise gain of ~6 in the band, in-band loop gain: the first build showed a2 undershooting by
   6.6% at 0.5 us from the summing node's error): 8 pF from the summing node to vss holds the
   feedback factor near Cfb/(Cd + Cfb + 8 pF) at every frequency, and A2 runs at ~45 MHz GBW
   (Cc 0.45 pF, 14 uA tail). Loop gain at TAU code 3 (a plain ngspice .ac deck on the break
   copies that scripts/loop_break.py writes from the break list's a1 a2 sk1 sk2, not the stab
   bench): A2 crosses at 6.9 MHz with 59 deg (1 us) and 6.6 MHz with 58 deg (0.5 us) at tt, at
   4.7 and 4.5 MHz with 65 deg at ss_hot; at tt A1 has 72/82 deg, A3 69/63 deg, A4 80/72 deg
   (1 us / 0.5 us), and the csa's loop 104/101 deg.
3. **Peak currents at v1 and a2 1.5 to 3.5 times the plan's.** Fix: every impedance after A1 is
   doubled (half the capacitance: Rd 24 kOhm, Cd 10 pF, Rf 120 kOhm, Cfb 2 pF, the sections'
   resistors 80 kOhm), which halves them (about 50 uA at v1 at ff_hot, 0.5 us, code 6), and the
   output stages meet the signal's direction by gate drive: A1's is an NMOS common-source stage
   that sinks the falling v1, A2's to A4's are PMOS common-source stages that source the rising
   a2, o1, o2. Cost: sqrt(2) on the kT/C parts (the noise bench's shares, below).
4. **A1's follower headroom at ff_hot.** Fix: no follower. A1 is a two-stage amplifier with an
   lvt PMOS input pair, s1 against a filtered replica of in's level (a PMOS diode at M1's
   density), whose tail keeps 0.3 to 0.45 V at every corner because the lvt pair's Vsg sits
   ~0.5 V under the replica's; the output is the NMOS common-source stage of item 3.
5. **lvt pairs' gm/Id low when hot: delay at ss_hot.** The fixed delay of the csa and the four
   amplifiers is ~180 ns at tt (the shape bench at tt: 978 ns at code 3 against 797 ns for the
   ideal shape of that code), so k is 0.395, not 0.457; TP=0 keeps 1.06 of the gain with a TP
   part of Cfb. The delay is largest at ss_hot: there the 0.5 us peaking time is 534 ns at the
   calibrated code against 485 ns at tt (table below); all resistors are x0.92 of the doubled
   plan values so that ss_hot's code 0 lands on 1011 ns at 1 us.

Minor points: every deselected capacitor part has a small lvt gate that shorts it (its plate to
its other plate: no charge, no load, a DC path), and the TP=0 and TAU2 resistor branches end in
their switch; the BLH's output resistor is 0.8 MOhm (range +-560 nA against the 0.33 uA that
PZ2 needs at ff_hot with the halved Rz current); the V_off branch (1 uA) is in the power figure.

Changes met while building (each in doc/failures.md under "csa and shaper, second cut"):
N = 4 pole-zero legs, not 6 (six loaded vcsa with 3 pF and halved the csa's speed at Cf
0.5 pF); C1 1.33 pF and R1 15 MOhm keep A1's gain 1.5 and R1·C1 20 us; the Mf gate replica is
four stacks wide, so that vmf's node is well conditioned and the operating point converges at
ss_cold; Mf is eight lvt PMOS W 0.42 L 16 (the kit's lvt PMOS models stop at L 20).

### Figures of the build

`signoff sim signoff/kazan_anode.toml shape --corner C` and `... noise --corner C` at the five
corners, `... function --corner tt` and `--corner ss_cold`, `... power --corner tt`, on commit
477c230's cells. Gains in mV/fC at the calibrated code; deficit: 1 - (peak of a 100 fC 500 ns
ramp) / (peak of 100 fC fast), at that code.

| corner | code | tpeak 1 us / 0.5 us (ns) | G 1 us / 0.5 us | deficit 1 us / 0.5 us (%) | enc_e (e) | M1 / Mf / fold / shaper / leak (e) |
|---|---:|---|---|---|---:|---|
| tt | 3 | 978 / 485 | 5.98 / 5.80 | 7.1 / 29.1 | 283 | 126 / 45 / 85 / 221 / 66 |
| ss_cold | 1 | 1005 / 511 | 5.23 / 5.01 | 6.4 / 25.5 | 285 | 119 / 41 / 79 / 230 / 67 |
| ss_hot | 0 | 1011 / 534 | 4.94 / 4.55 | 7.1 / 27.2 | 352 | 150 / 50 / 101 / 286 / 66 |
| ff_cold | 6 | 1006 / 481 | 6.77 / 6.50 | 6.2 / 26.0 | 220 | 102 / 42 / 69 / 160 / 68 |
| ff_hot | 5 | 1034 / 522 | 6.12 / 5.55 | 6.8 / 27.7 | 276 | 126 / 51 / 87 / 209 / 68 |

Undershoot at the calibrated code, within 2.3 us of the charge (measure/shape.py on the same
runs' records), 1 us / 0.5 us: tt 0.8 / 2.8%, ss_cold 0 / 2.7%, ss_hot 0.5 / 3.1%, ff_cold
0 / 1.8%, ff_hot 0 / 2.4%.

The whole channel: 12 events of 12 at tt and at ss_cold (the function bench; ss_cold gave 0
before, from the transient operating point). Power at tt: 353.3 uW (0.5 us), 354.3 uW (1 us).
Every run's operating point converged by Newton (gmin stepping at ss_cold; no source-stepping
failure, no transient operating point).

Not met: the 0.5 us ballistic deficit is 25 to 29%, against this plan's target of at most 21.6%
(19.6% ideal): the fixed delay of the csa and the four amplifiers (~180 ns) forces k to 0.395, so
the shape at 0.5 us is narrower than the ideal set's. The gain at the slow corners falls below
the MIM corners' x0.90 (4.94 at ss_hot, code 0, against 5.4) for the same reason; the
shaper's share of the noise (221 e at tt) is larger than section 7's 113 e, mostly A1's pair
(a differential input, where the plan had one device) and the doubled impedances.
