* ------------------------------------------------------------------------------------------------
* shaper: CR, real pole and two complex-pole sections (order 6); TP, TAU[2:0]
* ------------------------------------------------------------------------------------------------
* Ports: in out vblr blh tp tau2 tau1 tau0 bias vmf vdd vss
*   in = vcsa; out = vsh (section 2's grounded capacitor node); blh = A2's summing node (the
*   baseline holder's correction current, which also cancels PZ2's DC current); vmf = the csa's
*   reset gate (the PZ copy of Mf shares it); tp 1: 1 us, 0: 0.5 us; tau2..0 the
*   time-constant code.
* Chain (gains for a charge at the input, csa 2 mV/fC with Cf 0.5 pF):
*   PZ1 (4 x 0.5 pF || 4 Mf units) -> A1 (C1 1.33 pF || R1 15 MOhm): x1.5, inverting -> v1
*   -> Rd into Cd (real pole) || Rz (PZ2 cancels R1*C1) -> A2 (Cfb || Rf, the CR; 8 pF on its
*   summing node): Cd/Cfb = 5,
*   inverting -> a2 -> section 1, Sallen-Key pair, K1 = 1.746 -> o1 -> section 2, unity
*   Sallen-Key pair -> vsh.  G = 2 x 1.5 x 5 x 1.746 x 0.229 = 6.0 mV/fC (0.229: the peak of
*   the whole shape's step response; the amplifiers' delay takes ~1% at tt, 1 us).
* Poles in units of 1/tp (doc/shaper_plan.md, section 3): CR 4.170, real pole 4.170,
*   section 1 w0 4.795 Q 0.53, section 2 w0 5.421 Q 0.66: no undershoot, FWHM 0.98 tp.
* Element values at time-constant factor 1 and TP=1 are the plan's with every impedance after A1
* doubled (half the capacitance, twice the resistance): half the peak current at v1, at a2 and
* in the sections' amplifiers, for sqrt(2) on the kT/C parts; then every resistor x0.92, so
* that with the csa's and the four amplifiers' delay (about 180 ns at tt) code 3 lands on 1 us.
* TAU code c: factor 0.63 (1 + 0.12 b0 + 0.2544 b1)(1 + 0.5393 b2) = 0.630 .. 1.333, steps of
*   9.6 to 12% (geometric, ~11%): b0 and b1 are series segments of every resistor of the real
*   pole, the CR and both sections, shorted by lvt transmission gates; b2 adds a 0.5393 part to
*   every capacitor (Cd and Cfb together, so the gain holds) and a branch on Rz (PZ2 holds).
* TP=0: every time constant x k = 0.395 (not 0.5: the csa and the four amplifiers add a fixed
*   delay, ~180 ns at tt): parallel resistor branches on Rd and Rf, capacitor parts in both
*   sections; Cfb falls by 1/1.06 at TP=0, which makes up the gain the fixed delay costs the
*   faster shape.
* Every switched capacitor part has a tie that shorts it while deselected (no floating plate).
* Gains are capacitor ratios and one resistor ratio (K1); TAU scales every time constant alike.

.subckt shaper_tgl a b en enb vdd vss
* lvt transmission gate for resistor segments, the TP resistor branches and the Cd/Cfb parts:
* at most ~0.3 kOhm from 0.3 to 1.4 V at every corner (a regular-Vt gate has a dead zone near
* 0.9-1.0 V at ss_cold, 4.7 kOhm, that bends the shape with the signal's level)
XMn a en b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* NMOS half, 20 um
XMp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* PMOS half, 40 um
.ends shaper_tgl
.subckt shaper_tgc a b en enb vdd vss
* lvt transmission gate for the Sallen-Key C1 parts (at the amplifier's output side) and the
* Sallen-Key resistor segments: at most ~0.8 kOhm at ss_cold (Ron*C under 1.5 ns for the
* largest part, 1.7 pF; under 2% of the smallest segmented resistor); a fifth of the 20/40 gate's
* capacitance on the sections' nodes
XMn a en b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS half, 8 um
XMp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* PMOS half, 16 um
.ends shaper_tgc
.subckt shaper_tie a b en enb vdd vss
* small lvt transmission gate that shorts a deselected capacitor part (its plate to its other
* plate): no charge on it, no load on the section, and a DC path for the plate
XMn a en b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* NMOS half
XMp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* PMOS half
.ends shaper_tie
.subckt shaper_inv a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum inverter for the control complements
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends shaper_inv
.subckt shaper_nand a b y vdd vss
XMna y a m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series NMOS, twice the inverter's width
XMnb m b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* parallel PMOS
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends shaper_nand

.subckt shaper_a1 inm inp out nb pb vdd vss
* A1: two-stage amplifier, lvt PMOS input pair (inm = s1 on the diode side: inverting), NMOS
* mirror, NMOS common-source output: the falling v1 (the signal's direction) is sunk by the
* output device's gate drive (tens of uA into Rd at TP=0), not by a bias current
XMt t pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* tail 12.6 uA at tt (W 40 against the 1 uA diode's W 2, same L: the wide device copies x12.6,
* not x20): A1's pair noise, referred to the input through
* C(s1)/N = 0.9 pF against M1's 4.6 pF, is the front end's second source after M1
XM1 d1 inm t t sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=1 ad=29 as=29 pd=200.6 ps=200.6
* inverting input, own n-well on the tail; 50 um2 for 1/f (L 1 kept the
* operating point from converging at ss_cold); lvt in weak inversion: its Vsg (~0.45 V) under the
* replica's (~0.97 V) leaves the tail 0.4 V with s1 at in's level
XM2 o1 inp t t sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=1 ad=29 as=29 pd=200.6 ps=200.6
* non-inverting input (the filtered replica of in's level)
XM3 d1 d1 s3 vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror diode, degenerated by 20 kOhm (0.13 V at 6.3 uA, gm*R ~4): its noise current is about
* the resistor's 4kT/R, a fifth of the pair's 2qI (undegenerated, the mirror was the front
* end's largest noise source after M1)
XM4 o1 d1 s4 vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* mirror
XR3 s3 vss vss sky130_fd_pr__res_high_po w=0.5 l=29.71
* 20 kOhm
XR4 s4 vss vss sky130_fd_pr__res_high_po w=0.5 l=29.71
XM5 out o1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* output 3.9 uA at rest at tt (gate 0.61 V, leaving the mirror 0.48 V), sinks the real pole's
* peak current on the falling edge; its gm against Rd (8.7 kOhm at TP=0) holds A1's gain in the
* band, so it sets part of the 0.5 us setting's delay
XM6 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* output source 3.9 uA at tt (the slow rising direction only)
XCc out cz sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
* Miller 0.4 pF: loop crossover ~7 MHz with C1's feedback factor ~0.37
XRz cz o1 vss sky130_fd_pr__res_high_po w=0.5 l=22.02
* 15 kOhm: Miller zero into the left half plane
.ends shaper_a1

.subckt shaper_a2 inm inp out nb pb vdd vss
* A2: the CR amplifier, noise gain ~6 in the band (Cd+Cfb+Cn2 over Cfb): a fast amplifier
* lvt NMOS pair (inputs 0.7 to 1.35 V), degenerated lvt PMOS mirror, regular-Vt PMOS
* common-source output (sources the rising signal's current by gate drive), NMOS sink
XMt t nb vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
* tail 16.6 uA at tt (x14 of the 1 uA diode by W, x16.6 in the kit's models): the pair's
* noise, times the summing node's noise gain (~8), is A2's share
XM1 d1 inm t vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
* inverting input, weak inversion (gm/I ~ 21 hot, 27 cold)
XM2 o1 inp t vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
* non-inverting input
XM3 d1 d1 s3 s3 sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* mirror diode, lvt, degenerated: Vsg ~ 0.6 V keeps the pair saturated with inputs up to
* ~1.3 V at ss_cold; the source resistor's 4kT/R sets its noise
XM4 o1 d1 s4 s4 sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* mirror
XR3 vdd s3 vss sky130_fd_pr__res_high_po w=0.5 l=45.09
* 30 kOhm
XR4 vdd s4 vss sky130_fd_pr__res_high_po w=0.5 l=45.09
XM5 out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* output 12.2 uA at rest at tt, short L: its gm over the output load is the second pole.
* Regular Vt: Vsg 1.04 V at tt, 0.93 V at ff_hot, 1.13 V at ss_cold puts o1 0.78, 0.65 and
* 0.89 V under the mirror's source (s4), so M4 stays saturated (M3 and M4 within 0.2%)
XM6 out nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* output sink 12.2 uA at tt
XCc out cz sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
* Miller 0.45 pF: GBW ~45 MHz, crossover ~7 MHz with the summing node's 8 pF
XRz cz o1 vss sky130_fd_pr__res_high_po w=0.5 l=11.46
* Miller zero into the left half plane
.ends shaper_a2

.subckt shaper_a3 inm inp out nb pb vdd vss
* A3: section 1's amplifier (gain 1.746, feedback factor 0.57)
* lvt NMOS pair (inputs 0.7 to 1.35 V), degenerated lvt PMOS mirror, lvt PMOS common-source
* output (sources the rising signal's current by gate drive), NMOS sink
XMt t nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* tail 7.1 uA at tt (x6 of the 1 uA diode by W, x7.1 in the kit's models)
XM1 d1 inm t vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* inverting input, weak inversion (gm/I ~ 21 hot, 27 cold)
XM2 o1 inp t vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* non-inverting input
XM3 d1 d1 s3 s3 sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* mirror diode, lvt, degenerated: Vsg 0.49 V at tt, 0.65 V at ss_cold, where d1 sits at 0.98 V,
* 0.78 V over the pair's common source at rest (room for inputs up to 1.35 V); the source
* resistor's 4kT/R sets its noise
XM4 o1 d1 s4 s4 sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* mirror, W 24 L 1 (Vdsat 0.11 V at ff_hot): o1 sits 0.20 V under s4 at ff_hot (0.39 V at tt),
* so M4 stays saturated where the lvt output device needs little Vsg
XR3 vdd s3 vss sky130_fd_pr__res_high_po w=0.5 l=30.06
* 20 kOhm: 0.08 V at ff_hot's 4.4 uA
XR4 vdd s4 vss sky130_fd_pr__res_high_po w=0.5 l=30.06
XM5 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* output 5.5 uA at rest at tt; drives C1s (2.1 pF) and section 2's input; its gm over that
* load is the second pole
XM6 out nb vss vss sky130_fd_pr__nfet_01v8 w=9 l=4 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* output sink 5.5 uA at tt (W 9): o1's falling slew about 2.6 V/us into C1s
XCc out cz sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
* Miller 0.45 pF
XRz cz o1 vss sky130_fd_pr__res_high_po w=0.5 l=19
* 13 kOhm, above 1/gm of the output device: Miller zero into the left half plane
.ends shaper_a3

.subckt shaper_a4 inm inp out nb pb vdd vss
* A4: section 2's amplifier, unity follower of y2 (feedback factor 1)
* lvt NMOS pair (inputs 0.7 to 1.35 V), degenerated lvt PMOS mirror, lvt PMOS common-source
* output (sources the rising signal's current by gate drive), NMOS sink
XMt t nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* tail 7.1 uA at tt (x6 of the 1 uA diode by W, x7.1 in the kit's models)
XM1 d1 inm t vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* inverting input, weak inversion (gm/I ~ 21 hot, 27 cold)
XM2 o1 inp t vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* non-inverting input
XM3 d1 d1 s3 s3 sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* mirror diode, lvt, degenerated: Vsg 0.49 V at tt, 0.65 V at ss_cold, where d1 sits at 0.98 V,
* 0.78 V over the pair's common source at rest (room for inputs up to 1.35 V); the source
* resistor's 4kT/R sets its noise
XM4 o1 d1 s4 s4 sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* mirror, W 24 L 1 (Vdsat 0.11 V at ff_hot): o1 sits 0.20 V under s4 at ff_hot (0.39 V at tt),
* so M4 stays saturated where the lvt output device needs little Vsg
XR3 vdd s3 vss sky130_fd_pr__res_high_po w=0.5 l=30.06
* 20 kOhm: 0.08 V at ff_hot's 4.4 uA
XR4 vdd s4 vss sky130_fd_pr__res_high_po w=0.5 l=30.06
XM5 out o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* output 5.5 uA at rest at tt: its gm over C1s (3 pF) is the second pole; o2 drives only C1s,
* so more current here buys the signal almost no delay (unlike A1's and A2's output stages)
XM6 out nb vss vss sky130_fd_pr__nfet_01v8 w=9 l=4 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* output sink 5.5 uA at tt (W 9): o2's falling slew 1.8 V/us into C1s
XCc out cz sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* Miller 1.0 pF
XRz cz o1 vss sky130_fd_pr__res_high_po w=0.5 l=30
* 20.5 kOhm: Miller zero into the left half plane near the output pole at 5.5 uA
.ends shaper_a4

.subckt shaper in out vblr blh tp tau2 tau1 tau0 bias vmf vdd vss
* ---- control complements; tb2 = TP and TAU2 (the capacitor parts that need both)
Xtp_inv tp tpb vdd vss shaper_inv
Xtau0_inv tau0 tau0b vdd vss shaper_inv
Xtau1_inv tau1 tau1b vdd vss shaper_inv
Xtau2_inv tau2 tau2b vdd vss shaper_inv
Xtb2_nand tp tau2 tb2b vdd vss shaper_nand
Xtb2_inv tb2b tb2 vdd vss shaper_inv
* ---- bias: 1 uA into a diode NMOS, a 1 uA PMOS diode from it; both RC-filtered so the diodes'
*      noise (mirrored into every amplifier) stays below the shaping band
XMb bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA bias diode (every NMOS source below is a W multiple of it at L 4)
XRbf bias nbf vss sky130_fd_pr__res_high_po w=0.5 l=7691.25
* 5 MOhm + 5 pF: corner 6 kHz
XCbf nbf vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 m=3
XMn1 pb nbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA into the PMOS diode
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS bias diode, 1 uA (every PMOS source below is a W multiple of it at L 2)
XRpf pb pbf vss sky130_fd_pr__res_high_po w=0.5 l=3075.86
* 2 MOhm + 5 pF to vdd: corner 16 kHz
XCpf pbf vdd sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 m=3
* ---- PZ1: four legs of Cf copies and Mf copies from vcsa to s1
XCpz1 in s1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* Cf copy, 0.5 pF: N = 4 legs give A1 a charge gain N*Cf/C1 = 1.5 (six loaded the csa with 3 pF and halved its speed)
XCpz2 in s1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCpz3 in s1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCpz4 in s1 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XMpz1 pz1 vmf in in sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
* the four Mf copies: four of Mf's own unit (W 0.42 L 16, m=4; mult=4 gives the kit's mismatch
* their area) in one stack of eight, source and n-well on vcsa, drain on s1 (held at in's level
* by A1): 4.00 times Mf's current at 1 nA (tt, ss_cold) and of its excess after a charge, so PZ1
* leaves no slow charge on C1. Mf's width, not a wider device: the kit's narrow-width terms move
* Mf against a wider one with the corner. The four share their internal nodes (four times the
* conductance at each; the operating point at ss_cold needs it)
XMpz2 pz2 vmf pz1 in sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
XMpz3 pz3 vmf pz2 in sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
XMpz4 pz4 vmf pz3 in sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
XMpz5 pz5 vmf pz4 in sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
XMpz6 pz6 vmf pz5 in sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
XMpz7 pz7 vmf pz6 in sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
XMpz8 s1 vmf pz7 in sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=4 m=4
* ---- A1: charge amplifier on s1, C1 || R1, reference at in's level
XMrp rps rps vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.6 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
* M1's density at 1 uA: rps sits at the csa input's level, so s1 (held there by A1) gives the Mf copies Mf's Vsd
XMrn rps nbf vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA
XRrf rps rpf vss sky130_fd_pr__res_high_po w=0.5 l=7691.25
* 5 MOhm + 10 pF (3 kHz): the replica's noise, which A1 passes as its own, off the band
XCrf rpf vss sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 m=6
XC1 v1 s1 sky130_fd_pr__cap_mim_m3_1 w=25.67 l=25.67
* C1 1.33 pF: v1 step = 4 x 0.5 pF x vcsa step / C1 at 100 fC: -0.29 V at tt, -0.26 V at ss_cold,
* where v1's lowest is 0.30 V (1 nA, 1 us, code 1); s1 moves at most 19 mV on the charge's edge
* and is back within 1.2 mV of its level 0.5 us after it (A1 does not clip)
XR1 v1 s1 vss sky130_fd_pr__res_high_po w=0.5 l=23075.86
* R1 15 MOhm: decay R1*C1 = 20 us, cancelled by PZ2; its 4kT/R1 at s1 is /N^2 at the input (21% of 2qI); the copies' 4 nA at 1 nA put v1 62 mV (tt) to 67 mV (ss_cold) below s1
Xa1 s1 rpf v1 nbf pbf vdd vss shaper_a1
* v1 falls with the signal; A1's NMOS output sinks the real pole's peak current
* ---- real pole Rd*Cd and PZ2 (Rz): v1 -> d -> Cd -> n2 (port blh, A2's summing node)
XRd0 v1 Rd_1 vss sky130_fd_pr__res_high_po w=0.5 l=20.34
* Rd 22.1 kOhm nominal: 0.63 x Rd base + TAU segments (time-constant factor 0.63 to 1.33 with TAU2's capacitors)
XRd1 Rd_1 Rd_2 vss sky130_fd_pr__res_high_po w=0.5 l=1.51
* TAU0 segment (x1.12): shorted while TAU0 = 0
XTRd1 Rd_1 Rd_2 tau0b tau0 vdd vss shaper_tgl
XRd2 Rd_2 d vss sky130_fd_pr__res_high_po w=0.5 l=4.38
* TAU1 segment (x1.2544): shorted while TAU1 = 0
XTRd2 Rd_2 d tau1b tau1 vdd vss shaper_tgl
XTRdptp v1 Rdp_0 tpb tp vdd vss shaper_tgl
* the TP=0 branch's switch, at the end with the lower swing
XRdp0 Rdp_0 Rdp_1 vss sky130_fd_pr__res_high_po w=0.5 l=12.91
* TP=0 branch Rd*k/(1-k) = 14.4 kOhm nominal (k = 0.395: 0.5 us less the amplifiers' fixed delay)
XRdp1 Rdp_1 Rdp_2 vss sky130_fd_pr__res_high_po w=0.5 l=0.62
* TAU0 segment (x1.12): shorted while TAU0 = 0
XTRdp1 Rdp_1 Rdp_2 tau0b tau0 vdd vss shaper_tgl
XRdp2 Rdp_2 d vss sky130_fd_pr__res_high_po w=0.5 l=2.49
* TAU1 segment (x1.2544): shorted while TAU1 = 0
XTRdp2 Rdp_2 d tau1b tau1 vdd vss shaper_tgl
XCd d blh sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 m=6
* Cd 10 pF: the charge into A2 (Cd/Cfb = 5)
XCdb2 d cdb2 sky130_fd_pr__cap_mim_m3_1 w=29.83 l=29.83 m=3
* TAU2 part of Cd (x0.5393), switched at the summing node's fixed level
XTcdb2 cdb2 blh tau2 tau2b vdd vss shaper_tgl
XKcdb2 cdb2 d tau2b tau2 vdd vss shaper_tie
XRz v1 blh vss sky130_fd_pr__res_high_po w=0.5 l=3041.89
* PZ2: (Rz + Rd)*Cd = R1*C1 = 20 us; its DC current (v1 - VBLR)/Rz is the BLH's at this node
XRzb2 v1 rzb2 vss sky130_fd_pr__res_high_po w=0.5 l=5641.35
* TAU2 branch on Rz (Rz/0.5393), so PZ2 holds with Cd's TAU2 part
XTrzb2 rzb2 blh tau2 tau2b vdd vss shaper_tgl
* ---- A2: the CR, Cfb || Rf, summing node blh at VBLR
* Cfb 2.0 pF at TP=1 and Cfb/1.06 at TP=0: +6% of gain at 0.5 us makes up what the
* amplifiers' fixed delay costs the faster shape; each part has its TAU2 part (x0.5393)
XCfb a2 blh sky130_fd_pr__cap_mim_m3_1 w=21.57 l=21.57 m=2
XCfbtp a2 cfbtp sky130_fd_pr__cap_mim_m3_1 w=7.37 l=7.37
XTcfbtp cfbtp blh tp tpb vdd vss shaper_tgl
XKcfbtp cfbtp a2 tpb tp vdd vss shaper_tie
XCfbb2 a2 cfbb2 sky130_fd_pr__cap_mim_m3_1 w=22.41 l=22.41
XTcfbb2 cfbb2 blh tau2 tau2b vdd vss shaper_tgl
XKcfbb2 cfbb2 a2 tau2b tau2 vdd vss shaper_tie
XCfbtpb2 a2 cfbtpb2 sky130_fd_pr__cap_mim_m3_1 w=5.38 l=5.38
XTcfbtpb2 cfbtpb2 blh tb2 tb2b vdd vss shaper_tgl
XKcfbtpb2 cfbtpb2 a2 tb2b tb2 vdd vss shaper_tie
XRf0 a2 Rf_1 vss sky130_fd_pr__res_high_po w=0.5 l=105.94
* Rf 110.4 kOhm nominal (CR pole Rf*Cfb = 221 ns at factor 1, 1 us)
XRf1 Rf_1 Rf_2 vss sky130_fd_pr__res_high_po w=0.5 l=11.78
* TAU0 segment (x1.12): shorted while TAU0 = 0
XTRf1 Rf_1 Rf_2 tau0b tau0 vdd vss shaper_tgl
XRf2 Rf_2 blh vss sky130_fd_pr__res_high_po w=0.5 l=26.16
* TAU1 segment (x1.2544): shorted while TAU1 = 0
XTRf2 Rf_2 blh tau1b tau1 vdd vss shaper_tgl
XRfp0 a2 Rfp_1 vss sky130_fd_pr__res_high_po w=0.5 l=76.01
* TP=0 branch Rf*kg/(1-kg), kg = k x 1.06 (Cfb is 1.06 times smaller at TP=0)
XRfp1 Rfp_1 Rfp_2 vss sky130_fd_pr__res_high_po w=0.5 l=8.19
* TAU0 segment (x1.12): shorted while TAU0 = 0
XTRfp1 Rfp_1 Rfp_2 tau0b tau0 vdd vss shaper_tgl
XRfp2 Rfp_2 Rfp_4 vss sky130_fd_pr__res_high_po w=0.5 l=18.55
* TAU1 segment (x1.2544): shorted while TAU1 = 0
XTRfp2 Rfp_2 Rfp_4 tau1b tau1 vdd vss shaper_tgl
XTRfptp Rfp_4 blh tpb tp vdd vss shaper_tgl
* the TP=0 branch's switch, at the summing node (fixed level)
XCn2 blh vss sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 m=5
* 8 pF on the summing node: above Rd*Cd's corner Rd, not Cd, loads the node and A2's feedback factor would rise from ~0.16 to ~0.9; this cap holds it near 0.16 at every frequency, so A2 runs at 5x the GBW with the same margin and its in-band loop gain holds the virtual ground (noise-free; A2's own noise gain rises above ~1 MHz)
Xa2 blh vblr a2 nbf pbf vdd vss shaper_a2
* a2 rises with the signal (v1 falls)
* ---- section 1: Sallen-Key pair (w0 4.795/tp, Q 0.53), gain K1 = 1 + Rb1/Ra1 = 1.746,
*      equal resistors 76.5 kOhm nominal, C1s 2.095 pF (x1 to o1), C2s 3.24 pF (y1 to vss),
*      each capacitor in parts: k = 0.395 always, (1-k) with TP, 0.5393 k with TAU2,
*      0.5393 (1-k) with TP and TAU2; C1s parts switched at o1 (low impedance), C2s parts by
*      NMOS at their bottom plates
XRs1a0 a2 Rs1a_1 vss sky130_fd_pr__res_high_po w=0.5 l=70.27
* R1s 73.6 kOhm nominal
XRs1a1 Rs1a_1 Rs1a_2 vss sky130_fd_pr__res_high_po w=0.5 l=7.50
* TAU0 segment (x1.12): shorted while TAU0 = 0
XTRs1a1 Rs1a_1 Rs1a_2 tau0b tau0 vdd vss shaper_tgc
XRs1a2 Rs1a_2 x1 vss sky130_fd_pr__res_high_po w=0.5 l=17.09
* TAU1 segment (x1.2544): shorted while TAU1 = 0
XTRs1a2 Rs1a_2 x1 tau1b tau1 vdd vss shaper_tgc
XRs1b0 x1 Rs1b_1 vss sky130_fd_pr__res_high_po w=0.5 l=70.27
* R2s 73.6 kOhm nominal
XRs1b1 Rs1b_1 Rs1b_2 vss sky130_fd_pr__res_high_po w=0.5 l=7.50
* TAU0 segment (x1.12): shorted while TAU0 = 0
XTRs1b1 Rs1b_1 Rs1b_2 tau0b tau0 vdd vss shaper_tgc
XRs1b2 Rs1b_2 y1 vss sky130_fd_pr__res_high_po w=0.5 l=17.09
* TAU1 segment (x1.2544): shorted while TAU1 = 0
XTRs1b2 Rs1b_2 y1 tau1b tau1 vdd vss shaper_tgc
XCs1ak x1 o1 sky130_fd_pr__cap_mim_m3_1 w=20.19 l=20.19
XCs1atp x1 Cs1atp_p sky130_fd_pr__cap_mim_m3_1 w=25.02 l=25.02
XTCs1atp Cs1atp_p o1 tp tpb vdd vss shaper_tgc
XKCs1atp Cs1atp_p x1 tpb tp vdd vss shaper_tie
XCs1ab2 x1 Cs1ab2_p sky130_fd_pr__cap_mim_m3_1 w=14.79 l=14.79
XTCs1ab2 Cs1ab2_p o1 tau2 tau2b vdd vss shaper_tgc
XKCs1ab2 Cs1ab2_p x1 tau2b tau2 vdd vss shaper_tie
XCs1atpb2 x1 Cs1atpb2_p sky130_fd_pr__cap_mim_m3_1 w=18.34 l=18.34
XTCs1atpb2 Cs1atpb2_p o1 tb2 tb2b vdd vss shaper_tgc
XKCs1atpb2 Cs1atpb2_p x1 tb2b tb2 vdd vss shaper_tie
XCs1bk y1 vss sky130_fd_pr__cap_mim_m3_1 w=25.15 l=25.15
XCs1btp y1 Cs1btp_p sky130_fd_pr__cap_mim_m3_1 w=21.99 l=21.99 m=2
XMCs1btp Cs1btp_p tp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKCs1btp Cs1btp_p y1 tpb tp vdd vss shaper_tie
XCs1bb2 y1 Cs1bb2_p sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XMCs1bb2 Cs1bb2_p tau2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKCs1bb2 Cs1bb2_p y1 tau2b tau2 vdd vss shaper_tie
XCs1btpb2 y1 Cs1btpb2_p sky130_fd_pr__cap_mim_m3_1 w=22.84 l=22.84
XMCs1btpb2 Cs1btpb2_p tb2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKCs1btpb2 Cs1btpb2_p y1 tb2b tb2 vdd vss shaper_tie
XRa1 fb1 vblr vss sky130_fd_pr__res_high_po w=0.5 l=75.86
* Ra1 50 kOhm to VBLR: the divider carries no DC current at the baseline; its noise x K1 at o1
XRb1 o1 fb1 vss sky130_fd_pr__res_high_po w=0.5 l=56.32
* Rb1 37.3 kOhm = (K1 - 1) Ra1
Xa3 fb1 y1 o1 nbf pbf vdd vss shaper_a3
* o1 rises with the signal
* ---- section 2: unity Sallen-Key pair (w0 5.421/tp, Q 0.66); vsh (port out) is its grounded
*      capacitor's node y2, where A4's own noise arrives through the section's roll-off.
*      C1s 3.045 pF (x2 to o2), C2s 1.6 pF MIM + ~0.1 pF of vsh's load (disc, pkd, blh, wire)
XRs2a0 o1 Rs2a_1 vss sky130_fd_pr__res_high_po w=0.5 l=70.27
* R1s 73.6 kOhm nominal
XRs2a1 Rs2a_1 Rs2a_2 vss sky130_fd_pr__res_high_po w=0.5 l=7.50
* TAU0 segment (x1.12): shorted while TAU0 = 0
XTRs2a1 Rs2a_1 Rs2a_2 tau0b tau0 vdd vss shaper_tgc
XRs2a2 Rs2a_2 x2 vss sky130_fd_pr__res_high_po w=0.5 l=17.09
* TAU1 segment (x1.2544): shorted while TAU1 = 0
XTRs2a2 Rs2a_2 x2 tau1b tau1 vdd vss shaper_tgc
XRs2b0 x2 Rs2b_1 vss sky130_fd_pr__res_high_po w=0.5 l=70.27
* R2s 73.6 kOhm nominal
XRs2b1 Rs2b_1 Rs2b_2 vss sky130_fd_pr__res_high_po w=0.5 l=7.50
* TAU0 segment (x1.12): shorted while TAU0 = 0
XTRs2b1 Rs2b_1 Rs2b_2 tau0b tau0 vdd vss shaper_tgc
XRs2b2 Rs2b_2 out vss sky130_fd_pr__res_high_po w=0.5 l=17.09
* TAU1 segment (x1.2544): shorted while TAU1 = 0
XTRs2b2 Rs2b_2 out tau1b tau1 vdd vss shaper_tgc
XCs2ak x2 o2 sky130_fd_pr__cap_mim_m3_1 w=24.37 l=24.37
XCs2atp x2 Cs2atp_p sky130_fd_pr__cap_mim_m3_1 w=21.31 l=21.31 m=2
XTCs2atp Cs2atp_p o2 tp tpb vdd vss shaper_tgc
XKCs2atp Cs2atp_p x2 tpb tp vdd vss shaper_tie
XCs2ab2 x2 Cs2ab2_p sky130_fd_pr__cap_mim_m3_1 w=17.86 l=17.86
XTCs2ab2 Cs2ab2_p o2 tau2 tau2b vdd vss shaper_tgc
XKCs2ab2 Cs2ab2_p x2 tau2b tau2 vdd vss shaper_tie
XCs2atpb2 x2 Cs2atpb2_p sky130_fd_pr__cap_mim_m3_1 w=22.14 l=22.14
XTCs2atpb2 Cs2atpb2_p o2 tb2 tb2b vdd vss shaper_tgc
XKCs2atpb2 Cs2atpb2_p x2 tb2b tb2 vdd vss shaper_tie
XCs2bk out vss sky130_fd_pr__cap_mim_m3_1 w=17.63 l=17.63
XCs2btp out Cs2btp_p sky130_fd_pr__cap_mim_m3_1 w=21.85 l=21.85
XMCs2btp Cs2btp_p tp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKCs2btp Cs2btp_p out tpb tp vdd vss shaper_tie
XCs2bb2 out Cs2bb2_p sky130_fd_pr__cap_mim_m3_1 w=12.90 l=12.90
XMCs2bb2 Cs2bb2_p tau2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKCs2bb2 Cs2bb2_p out tau2b tau2 vdd vss shaper_tie
XCs2btpb2 out Cs2btpb2_p sky130_fd_pr__cap_mim_m3_1 w=16.01 l=16.01
XMCs2btpb2 Cs2btpb2_p tb2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKCs2btpb2 Cs2btpb2_p out tb2b tb2 vdd vss shaper_tie
XRfb2 o2 fb2 vss sky130_fd_pr__res_high_po w=0.5 l=2.02
* 2 kOhm, no current: A4's unity feedback (names the loop's break point)
Xa4 fb2 out o2 nbf pbf vdd vss shaper_a4
* unity follower of y2 (out): o2 drives only C1s
Cw_s1 s1 vss 5f
* estimated wire load
Cw_v1 v1 vss 5f
* estimated wire load
Cw_d d vss 5f
* estimated wire load
Cw_blh blh vss 5f
* estimated wire load
Cw_a2 a2 vss 5f
* estimated wire load
Cw_x1 x1 vss 5f
* estimated wire load
Cw_y1 y1 vss 5f
* estimated wire load
Cw_fb1 fb1 vss 5f
* estimated wire load
Cw_o1 o1 vss 5f
* estimated wire load
Cw_x2 x2 vss 5f
* estimated wire load
Cw_o2 o2 vss 5f
* estimated wire load
Cw_fb2 fb2 vss 5f
* estimated wire load
Cw_out out vss 5f
* estimated wire load
.ends shaper
