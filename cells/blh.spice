* blh -- Kazan-Anode baseline holder
* Ports: vsh vblr out bias vdd vss
*   vsh, vblr : shaper output and baseline reference (inputs, gates only)
*   out       : correction current into the shaper's blh port (A2's summing node, a virtual
*               ground at vblr): it also cancels PZ2's DC current (s1 level - vblr)/Rz there
*   bias      : 1 uA into the pin
* A Miller integrator (nA transconductor + NMOS stage, Ch = 20 pF) holds vh; vh drives the
* summing node through Rb = 0.8 MOhm. A resistor's noise current is far quieter than a
* transistor source carrying the correction; range about +-(0.45 V / 0.8 MOhm) = +-560 nA
* (needed: PZ2's DC current (v1 - VBLR)/Rz, up to ~0.33 uA at ff_hot with TAU2's Rz branch,
* and down to about -60 nA at ss_cold with 1 nA). Sense: more current into A2's node ->
* a2 down -> vsh down (A2 inverts, the shaper's Sallen-Key sections do not).
* Second stage 1 uA so that +-0.4 uA of output moves its gate (and the input offset) little.
* Its 4kT/Rb at A2's node, over the charge gain there (Cd x 3 mV/fC), is ~3% of 2qI.
.subckt blh vsh vblr out bias vdd vss
XMb   bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA bias diode
XMn1  nbp bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ~100 nA into the PMOS diode
XMpb  nbp nbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode ~100 nA
XMt   t nbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* tail ~35 nA (simulated): sets the slew limit of the integrator; the second stage is sized
* for this current (o1 at the mirror diode's voltage), so change both together
XMi1  dd vblr t t sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair, diode side: vblr (body to the common source: own n-well)
XMi2  o1 vsh t t sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair, output side: vsh up -> o1 down -> vh up -> more current into A2's summing node ->
* a2 down -> vsh down (A2 inverts, the Sallen-Key pair does not)
XMl1  dd dd vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror, long L for gain
XMl2  o1 dd vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror output
XMo   vh o1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=16 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* second stage, sized so that o1 sits near the mirror diode's voltage (little systematic offset)
XMs   vh nbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* second-stage load ~1 uA: the +-0.4 uA into Rb moves o1 little
XCh   vh o1 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 m=12
* Ch = 12 x 1.67 pF = 20 pF, Miller integrating capacitor: with Rb 0.8 MOhm keeps the loop's
* crossover below 1 kHz (time constant >= 50 tp)
XRb   vh out vss sky130_fd_pr__res_high_po w=0.5 l=1229.7
* Rb = 0.8 MOhm: quiet current output into A2's summing node; range +-0.45 V / Rb = +-560 nA
* covers PZ2's DC current (v1 - vblr)/Rz, up to ~0.33 uA at ff_hot
Cw_out out vss 5f
* estimated wire load
.ends blh
