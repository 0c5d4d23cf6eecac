* blh -- Kazan-Anode baseline holder
* Ports: vsh vblr out bias vdd vss
*   vsh, vblr : shaper output and baseline reference (inputs, gates only)
*   out       : correction current into the shaper's blh port (A2's summing node, a virtual
*               ground at vblr): it also cancels PZ2's DC current (s1 level - vblr)/Rz there
*   bias      : 1 uA into the pin
* A Miller integrator (nA transconductor + NMOS stage, Ch = 20 pF) holds vh; vh drives the
* summing node through Rb = 0.8 MOhm. A resistor's noise current is far quieter than a
* transistor source carrying the correction; range about +-(0.45 V / 0.8 MOhm) = +-560 nA
* (needed: PZ2's DC current (v1 - VBLR)/Rz less the amplifiers' offsets over Rf: -204 to
* +202 nA over every TAU code, both speeds, 0 and 1 nA, at the five corners). Sense: more
* current into A2's node -> a2 down -> vsh down (A2 inverts, the Sallen-Key sections do not).
* vsh - VBLR at DC is this block's own input offset: -0.21 to +0.33 mV systematic over the
* corners and codes, sigma 1.42 mV over mismatch at tt (the pair's and the mirror's thresholds).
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
XRs   vsh vsf vss sky130_fd_pr__res_high_po w=0.5 l=7691.25
* 5 MOhm into the sensing gate: the large pair's gate capacitance (~0.3 pF, bias dependent) would
* sit on section 2's 1.7 pF grounded capacitor and move its Q with the signal; through 5 MOhm it
* is a 2 us low-pass inside a loop that crosses over at a few hundred Hz (no DC current: gates)
XMi1  dd vblr t t sky130_fd_pr__pfet_01v8_lvt w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pair, diode side: vblr (body to the common source: own n-well). 128 um2 a side: the lvt PMOS's
* threshold mismatch (10.9 mV um) is the baseline's largest term, 0.96 mV a device
XMi2  o1 vsf t t sky130_fd_pr__pfet_01v8_lvt w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pair, output side: vsh up -> o1 down -> vh up -> more current into A2's summing node ->
* a2 down -> vsh down (A2 inverts, the Sallen-Key pair does not)
XMl1  dd dd vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
* mirror, long L for gain; 64 um2 a side: 0.42 mV a device (3.4 mV um)
XMl2  o1 dd vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=20 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
* mirror output
XMo   vh o1 vss vss sky130_fd_pr__nfet_01v8 w=48 l=8 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
* second stage, sized so that o1 sits near the mirror diode's voltage at ~1 uA: the first stage's
* gain is only ~130, so o1 - dd sets the systematic offset (-0.17 to +0.25 mV over the corners
* at TAU code 3, against -0.5 to -1.4 mV with W 12 L 16)
XMs   vh nbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* second-stage load ~1 uA: the +-0.4 uA into Rb moves o1 little
XCh   vh o1 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72 m=12
* Ch = 12 x 1.67 pF = 20 pF, Miller integrating capacitor: with Rb 0.8 MOhm keeps the loop's
* crossover below 1 kHz (time constant >= 50 tp)
XRb   vh out vss sky130_fd_pr__res_high_po w=0.5 l=1229.7
* Rb = 0.8 MOhm: quiet current output into A2's summing node; range +-0.45 V / Rb = +-560 nA
* covers the correction with ~360 nA to spare for mismatch
Cw_out out vss 5f
* estimated wire load
.ends blh
