* tac -- current-ramp time-to-amplitude converter for Kazan-Anode
* C_TAC = 2 pF MIM. The ramp current is I = VR/RS: OTA1 (lvt NMOS pair) forces the tap VR = vdd/3 (a stack of
* three equal lvt PMOS diodes, each body on its own source, so the ratio is exact) across RS
* (res_high_po), MSS carries it to the PMOS mirror MPD:MPO = 2:1 -> 0.24 uA, slope 0.12 V/us.
* Slope = vdd/(3*RS*C_TAC)/2 goes as 1/RC and with vdd (DR-7).
* run=1: MSWR passes the current into C_TAC; run=0: MSWD dumps it to vss (source stays on).
* clr=1: MRST ties out to F, held at VF = 1.15*VR (tap of RS2+RS) by a flipped voltage follower
* (M1F, M2F: sinks the 2 pF charge in ns) whose gate level OTA2 trims slowly (DR-4: no VBLR).
.subckt tac run clr out bias vdd vss
* --- bias: 1 uA in, NMOS diode; PMOS bias line pb at ~0.2 uA
XMB bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ block bias diode, 1 uA (+-30% over corners)
XMBN1 pb bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/4 copy: 0.25 uA into PMOS diode MBP
XMBP pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS bias diode for tails and F's pull-up
* --- vdd/3 reference: three equal lvt PMOS diodes in series, each in its own n-well
XMS1 vr2 vr2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal stack: each drops vdd/3; long and narrow for nA
XMS2 vr vr vr2 vr2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ body on source: same Vsg as MS1 and MS3
XMS3 vss vss vr vr sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bottom of the stack; vr = vdd/3
* --- OTA1: forces vr across RS (lvt NMOS pair: output reaches 1.2 V+ for MSS's gate)
XMT1 t1 bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tail 0.12 uA; pair's sources sit ~0.3 V
XM1A a1 vr t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input (+ side): WL=8, sigma ~2.7 mV per device (<1% of vr)
XM1B g1 s t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input (- side): feedback from RS
XM1C a1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load diode
XM1D g1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load output
XCC1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ ~130 fF: dominant pole of the OTA1 loop
XMSS nd g1 vf vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source of the ramp current; follower inside OTA1's loop
XRS2 vf s vss sky130_fd_pr__res_high_po w=0.35 l=196 $ 0.15*RS: vf = 1.15*vr, the reset level (~0.69 V), no extra current
XRS s vss vss sky130_fd_pr__res_high_po w=0.35 l=1309 $ 1.3 MOhm: 0.46 uA at vr=0.6 V; slope ~ 1/(RS*C_TAC)
XMPD nd nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror input 0.48 uA; lvt leaves MSS Vds > 0.4 V at 1.7 V; L=8 for r_out
XMPO m nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of MPD: 0.24 uA ramp current; L=8 keeps the ramp linear
* --- run steering (lvt PMOS switches pass 0.6..1.4 V with gate at 0)
XMRI runb run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ run inverter
XMRIP runb run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ run inverter
XMSWR out runb m vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ run switch into C_TAC; small for low charge injection
XMSWD vss run m vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump switch: current source stays on while run=0
XCT out vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ C_TAC = 2 pF
* --- reset to F
XMRST out clr f vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reset switch: ~1.5 kOhm -> 3 ns with 2 pF; injection ~ 1 mV, repeatable
* --- F = vf: flipped voltage follower (M1F senses, M2F sinks the reset charge); OTA2 trims
*     its gate level vgf slowly so F = vf = vr*(RS+RS2)/RS (vdd-proportional, ~0.69 V).
*     af is kept small (small M1F, M2F) so I_b slews it in ns: no large-signal ringing.
XMFT f pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pull-up of F ~0.9 uA: I_b + M2F's rest current (M2F sources the recovery)
XM1F af vgf f f sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower: F = vgf + Vsg; lvt, body on source; small (af ~10 fF)
XMIB af bias vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ M1F's bias I_b ~0.6 uA: slews af (~10 fF) down in ns to end the sink
XM2F f af vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ FVF sink, lvt: af <= F still gives tens of uA; small so af stays fast
XCF f vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ ~200 fF: F's local store, damps the FVF loop
XMT2 t2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ OTA2 tail ~15 nA: vgf slews ~20 mV/us during a dump
XM2A a2 vf t2 t2 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ OTA2 input (+): vf
XM2B vgf f t2 t2 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ OTA2 input (-): F
XM2C a2 a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load diode
XM2D vgf a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load output
XCC2 vgf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ ~0.8 pF: OTA2 much slower than the reset (vgf drifts < 10 mV per event)
Cw_out out vss 5f $ estimated wire load
.ends tac
