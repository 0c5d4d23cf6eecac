* ------------------------------------------------------------------------------------------------
* blh: baseline holder
* ------------------------------------------------------------------------------------------------
* Ports: vsh vblr out bias vdd vss
*   vsh, vblr : shaper output and baseline reference (inputs, gates only)
*   out       : correction current into the shaper's blh port (A2's summing node, a virtual
*               ground at vblr): it also cancels PZ2's DC current (s1 level - vblr)/Rz there
*   bias      : 1 uA into the pin
* A Miller integrator (nA transconductor + PMOS stage, Ch = 20 pF) holds vh; vh drives the
* summing node through Rb = 0.8 MOhm. A resistor's noise current is far quieter than a
* transistor source carrying the correction. Range (vsh 20 mV off VBLR, out held at 0.7 V):
* at least +1.05 uA and -0.66 uA at the five corners (vh from ~0.1 V to the rail; needed: PZ2's
* DC current (v1 - VBLR)/Rz, up to ~0.33 uA at ff_hot with TAU2's Rz branch, and down to about
* -60 nA at ss_cold with 1 nA). Sense: more current into A2's node -> a2 down -> vsh down (A2
* inverts, the shaper's Sallen-Key sections do not).
* vsh - VBLR at DC is this block's input offset: -0.03 to +0.22 mV systematic over the five
* corners at TAU code 3; over mismatch the pair's thresholds (regular NMOS, 3.36 mV um in the
* kit, against 10.9 for the lvt PMOS) and the PMOS mirror's (5.86 mV um, referred through its
* gm over the pair's, ~0.67) set it.
* Loop crossover 0.12 to 1.24 kHz (stab, five corners, both speeds): time constant >= 128 tp.
* Second stage 1 uA so that the correction's current in Rb moves its gate (and the input offset)
* little. Its 4kT/Rb at A2's node, over the charge gain there (Cd x 3 mV/fC), is ~3% of 2qI.
.subckt blh vsh vblr out bias vdd vss
XMb   bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA bias diode
XMn1  nbp bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ~100 nA into the PMOS diode
XMpb  nbp nbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode ~100 nA
XMt   nbt nbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ~35 nA into the tail's diode
XMtd  nbt nbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail diode, weak inversion (not a copy of the 1 uA diode: that one's density would need
* ~0.2 V across the tail, more than the pair's sources leave at ss_cold)
XMtl  t nbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail 34 nA at tt, 40 nA at ss_cold (simulated): sets the integrator's slew limit (Ch) and gm;
* 0.15 V across it at ss_cold (t), 0.27 V at ff_hot
XMi1  dd vblr t vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair, diode side: vblr. Regular-Vt NMOS, 16 um2 a side: 0.87 mV a device; its gate is part
* of section 2's grounded capacitor (46 fF at the baseline, 21 fF above 0.85 V, tt)
XMi2  o1 vsh t vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair, output side: vsh up -> o1 down -> vh up -> more current into A2's summing node ->
* a2 down -> vsh down (A2 inverts, the Sallen-Key pair does not). Weak inversion, gm/I ~25
XMl1  dd dd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror diode, 80 um2 a side: 0.66 mV a device, ~0.44 mV at the input; L 20 for gain
XMl2  o1 dd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror output
XMo   vh o1 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=4 nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58
* second stage ~1 uA (0.9 to 1.24 uA), sized so that o1 sits near the mirror diode's voltage:
* o1 - dd -37 mV at ss_hot to +5 mV at ff_cold, over the first stage's gain of ~190
XMs   vh bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second-stage load, a copy of the 1 uA bias diode
XCh   vh o1 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 m=12
* Ch = 12 x 1.67 pF = 20 pF, Miller integrating capacitor: with Rb 0.8 MOhm keeps the loop's
* crossover near 1 kHz or below (time constant >= 50 tp)
XRb   vh out vss sky130_fd_pr__res_high_po w=0.5 l=1229.7
* Rb = 0.8 MOhm: quiet current output into A2's summing node; vh's swing over Rb covers the
* correction with at least 0.33 uA to spare
Cw_out out vss 5f
* estimated wire load
.ends blh
