* ------------------------------------------------------------------------------------------------
* pkd: peak detector with peak-found (pf) timing
*   vin: shaped signal (baseline 0.70 V, top <= 1.36 V); vh: held voltage (drives outbuf)
*   trk=1: vh follows vin both ways (Mh up; down, a small fixed sink and a sink proportional to
*   how far vh stands above vin); trk=0 hld=0: peak mode; hld=1: Mh off, Ch holds. pf: high while
*   Mh's current is below I_PF (about 25 nA at tt, set by the replica Mr), i.e. at the peak and
*   while Mh is off; full-swing CMOS. bias: 1 uA in.
* ------------------------------------------------------------------------------------------------
* Loop: lvt NMOS pair (12 uA tail) folded into PMOS cascodes over a low-voltage-cascode NMOS mirror;
*   the folded output x is Mh's gate itself. x's range (0.4 V .. vdd - 0.3 V)
*   does not depend on vin's level, so a full-scale pulse is held at ss_cold (1.7 V), and the
*   regular-Vt Mh leaks only pA at ff_hot, so pf fires from the loop there.
* Loop gain (peak mode, Mh's current I set by the load), with Gx the conductance on x, Cx its
*   capacitance (about 50 fF drawn), Cxv any capacitance from x to vh:
*     L(s) = gm1 / (Gx + s Cx) * (gmh - s Cxv) * (1 + s Rh Ch) / (s Ch)
*   Ch makes one integrator. While Gx < Cx wc, x makes a second: the crossover is near
*   w0 = sqrt(gm1 gmh / (Cx Ch)) and the margin is atan(Gx / (Cx wc)) + atan(wc Rh Ch)
*   - atan(wc Cxv / gmh). At I = 2 nA (gm1 127 uS for the pair, gmh 45 nS): w0 = 1.4 MHz; Rh's zero
*   (25 MHz) adds 3 deg; Cxv sets a right-half-plane zero at gmh / Cxv, 4.3 MHz for the 1.7 fF that
*   the second cut's drawing left between x and vh (hence vh's tracks and riser kept far from x).
*   With Gx = k gmh, the pole at x reaches the crossover when k^2 is near gm1 Cx / (gmh Ch), 40 to 70
*   at 2 nA; then wc = gm1 / (k Ch), 0.6 to 0.8 MHz. The price is the loop's speed at nA, where pf
*   fires: the lag after a small pulse's peak is about 1 / wc (doc/failures.md, third cut).
* Ma2, a 14x (W) diode copy of Mh (same L and Vt, so k tracks over the corners), gives k = 6 (tt),
*   7.3 (ss_cold) and 5.3 (ff_hot) with Ma while Mh carries 2 nA (the model's narrow-width terms give
*   Mh's 2 um more current per um than 7 um fingers); at 6 uA it would take tens of uA, so the limiter
*   Ml caps it at 0.5 uA. Ma, a small diode copy (k 0.5 at 2 nA, 0.37 at 6 uA, where it takes 2.4 uA),
*   and Rh's zero hold the margin at uA, where gm1 Cx / (gmh Ch) is below 0.1.
.subckt pkd vin trk hld vh pf bias vdd vss
* --- bias ---
XMb0 bias bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias diode, 1 uA at 0.5 uA/sq; L=2 like all its NMOS mirrors
XMpr pref bias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA into the PMOS reference diode
XMpd pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS reference diode, 0.5 uA; L=2 like the top sources
XMcpn vcp bias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA into the PMOS cascode bias diode
XMcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dense diode: vcp = vdd - 0.8 V, so Mp keeps about 0.26 V and Mpc about 0.38 V at tt (0.2 V is Mpc's least, at ff_hot)
XMcs vcn pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA into the NMOS cascode bias diode
XMcn vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dense diode (L 16): Mn keeps 0.26 V at tt, 0.23 V at ss_cold and 0.32 V at ff_hot against a Vdsat of 0.12, 0.07 and 0.18 V (low-voltage cascode, tracking at rest); x's floor rises with it, still under the 0.5 V that Mh needs at 6 uA
* --- input stage: lvt NMOS pair, folded into x ---
XMt tail bias vss vss sky130_fd_pr__nfet_01v8_lvt w=44 l=2 nf=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ tail 12.4 uA (gm1 = 133 uS a side sets the loop speed at I_PF); L=2 so it moves little with vin's level
XM1 f1 vin tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vin side; near weak inversion for gm/Id; 2.4 um2 gate: its charge as the pair switches after the peak moves Ch little
XM2 f2 vh tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vh side, matched to M1
XMp1 f1 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=2 nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ top source 10 uA at tt: 3.9 uA left in each folded branch at balance (budget); Mk1 covers a fully switched pair
XMp2 f2 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=2 nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ top source, matched to Mp1
XMk1 vdd vdd f1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fold-node clamp, off in normal use (Vgs 0.26 V): holds f1 above about vdd - 0.6 V while the pair is fully switched; lvt so f2's fall (M2's Cgd onto Ch) is smaller
XMk2 vdd vdd f2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the same on f2: M2 stays saturated when vin falls far below vh, so its gate charge stays off Ch
XMpc1 x vcp f1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS cascode into x: short L and moderate W for a small drain capacitance on x and a fast fold node
XMpc2 y vcp f2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS cascode into the mirror input, matched to Mpc1
XMnc2 y vcn n2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror input cascode
XMn2 n2 y vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror input, gate on y (low-voltage cascode mirror); 8 um2 so its mismatch adds little to the pair's offset (mirror pole still near 0.5 Grad/s)
XMnc1 x vcn n1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output cascode: x can fall to about 0.3 V (Mh at 6 uA needs x = 0.5 V at ss_cold)
XMn1 n1 y vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output, matched to Mn2
* --- hold device on x, its adaptive copy, series R and Ch ---
XMh vh x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Mh regular Vt: pA at Vsg = 0 (ff_hot); 6 uA with x about 0.4 V at ss_cold; 1 um2 gate keeps x's capacitance low
XMa x x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.65 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ diode copy of Mh for its upper range: its conductance follows gm(Mh) (0.5 gm(Mh) at 2 nA, 0.37 at 6 uA, where it takes 2.4 uA of the mirror's pull); W=0.84 for the loop's margin at 0.1 to 1 uA
XMa2 x x s2 vdd sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ wide diode copy of Mh (14x its W, same L and Vt, so the ratio holds at every corner): 5 to 7 gm(Mh) on x while Mh carries nA, the pole at x near the crossover (see the loop note); drawn as 4 fingers of 7 um
XMl s2 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ limiter for Ma2, a copy of the 0.5 uA reference diode Mpd: Ma2 stops adding conductance above about 0.1 uA in Mh, and x takes at most 0.5 uA more from the mirror at 6 uA
XRh vh hc vss sky130_fd_pr__res_high_po w=0.35 l=2.2 $ series R 3.2 kOhm: zero with Ch near 25 MHz (a few degrees at Mh 2 nA); longer costs walk, shorter costs phase at 2 nA
XCh hc vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 m=4 $ Ch = 2 pF, bottom plate (c1) on vss, the quiet node; four units (the generator's largest is 30 um), 2.02 pF with their perimeter like one 31.6 um plate
* --- tracking sinks: a small fixed one, and a transconductor on vh - vin ---
* trk=1 alone enables only tens of nA at rest, so arming (trk falls on a rising vin) releases almost
* nothing onto Ch. The second sink is continuous: a pair on vh and vin (1.2 uA tail, always on; the
* output alone is switched by trk) whose vh-side current, less 52% of the tail, is copied 6x onto vh. It is zero until vh
* stands some 3 mV above vin, then grows by about 50 uS to 2.4 uA: vh follows a falling vin or
* comes down from a held peak smoothly, on a first-order loop through Ch (no relaxation through pf),
* and the small sink takes the last few mV.
XMsw vh trk sk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small-sink switch; L=0.5 for low off-leakage onto vh in hold
XMsk sk bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small sink, 33 to 48 nA over the corners: above I_PF (22 to 29 nA with the replica sink of W 0.84; at least 1.36x at each corner), so pf stays low while tracking; 40 nA for 5 ns of loop delay is 0.1 mV on Ch at arming
XMtt qt bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.58 ps=10.58 $ pair tail 1.2 uA, always on: a tail switched by trk would move qt at arming, and Mqa's gate charge would lift vh (doc/failures.md, third cut)
XMqa qa vh qt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vh side; 4 um2 a side keeps the threshold's spread to a few mV
XMqb vdd vin qt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vin side, matched to Mqa
XMqd qa qa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the vh side's current
XMqc s1 qa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies it to s1, matched to Mqd
XMsr s1 bias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.46 l=2 nf=1 ad=0.7134 as=0.7134 pd=5.9 ps=5.9 $ takes 0.62 uA (52% of the tail) from the copy: below that s1 sits at 0 and the sink is off (vh up to about 3 mV above vin); a larger share leaves vh too far above vin after RST at ss_cold for the next event to arm (doc/failures.md, third cut)
XMsd s1 s1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the copy's excess over Msr (0 to 0.58 uA with Msr at 52%)
XMss bw s1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ proportional sink, 6x the excess: up to 3.5 uA (0.7 V on 2 pF in 0.4 us)
XMbw vh trk bw vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ proportional-sink trk switch, on vh: L=0.5 for low off-leakage in hold
* --- hold: x to vdd, Mh off ---
XMhi_n hldb hld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hld inverter
XMhi_p hldb hld vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hld inverter
XMsg x hldb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hld: x to vdd, Mh off (current bounded by the mirror); small, for little capacitance on x
* --- replica of Mh at I_PF and the PF comparator ---
XMr vpf vpf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ replica of Mh (same L, 3x W) at the sink's current: vpf = Mh's gate voltage at I_PF: pf toggles at 25 nA in Mh at tt, 22 to 29 over the corners, with a 45 nA sink (narrow-width Vt and the comparator make the ratio 1.8, not 3)
XMip vpf bias ipm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=5.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ replica sink (45 nA at tt, 40 to 51 over the corners; I_PF 22 to 29 nA), upper half of a 2 x L=5.2 stack; W 0.84: small pulses fire earlier by I_PF / (Ch |v''|), which offsets the loop's lag at nA so a 2 fC event at 0.5 us fires pf about 136 ns after arming; I_PF stays below the small sink Msk (doc/failures.md, third cut: the balance)
XMip2 ipm bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=5.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lower half of the stack
XMct ct bias vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ comparator tail 4 uA (DR-5; the power row's share): e, a high-impedance node with about 20 fF once drawn, integrates the pair's current, so its delay on a slow x goes as 1/sqrt(tail)
XMc1 c1 x ct vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ comparator input on x, small: its gate is part of x's capacitance, which sets the loop's margin at 0.1 uA; diode load: no Miller load on x
XMc2 c2 vpf ct vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ comparator input on vpf, matched to Mc1
XMcl1 c1 c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load, 2 um2 for matching
XMcl2 c2 c2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load, matched to Mcl1
XMcm1 e c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies I(Mc1) to e (2 uA at balance); W=2 L=1 here and in the loads: 2 um2 for matching, L=1 for a fast diode node
XMcm2 c3 c2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies I(Mc2) to the NMOS mirror
XMcn3 c3 c3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS mirror diode
XMcn4 e c3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks I(Mc2) from e: e rises when x > vpf, i.e. I(Mh) < I_PF
XMi1n fb e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
XMi1p fb e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter
XMi2n pf fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output inverter, drives a kit cell input
XMi2p pf fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output inverter
.ends pkd
