* blh -- Kazan-Anode baseline holder
* Ports: vsh vblr out bias vdd vss
*   vsh, vblr : shaper output and baseline reference (inputs, gates only)
*   out       : correction current into the shaper's section-2 summing node (shaper port blh)
*   bias      : 1 uA into the pin
* A Miller integrator (nA transconductor + NMOS stage, Ch = 10 pF) holds vh; vh drives the
* summing node (a virtual ground at vblr) through Rb = 4 MOhm. A resistor's noise current
* (4kT/Rb, like 2qI at 13 pA) is far quieter than a transistor current source carrying the
* correction; the range is about +-(0.45 V / 4 MOhm) = +-110 nA.
* Slew limit: 35 nA tail / 10 pF = 3.5 mV/us on vh -> 0.9 nA/us on out, so one pulse barely
* moves the correction. Loop crossover gm(pair)/Ch * R_T/Rb: simulated 1.0-1.5 kHz over
* tt/ss_cold/ff_hot (time constant 105-160 us >= 50 tp), phase margin 87.5-88.7 deg.
* vsh - vblr: -0.17..+0.02 mV at tt/ss_cold/ff_hot, 0 and 1 nA (the second stage sits at the
* mirror's density, so there is little systematic offset). Supply current 0.26-0.35 uA.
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
* pair, output side: vsh up -> o1 down -> vh up -> more current into the summing node -> vsh down
XMl1  dd dd vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror, long L for gain
XMl2  o1 dd vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror output
XMo   vh o1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second stage, sized so that o1 sits at the mirror diode's voltage (no systematic offset)
XMs   vh nbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* second-stage load ~200 nA: the +-100 nA into Rb moves o1 little
XCh   vh o1 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
* Ch = 10 pF, Miller integrating capacitor
XRb   vh out vss sky130_fd_pr__res_high_po w=0.5 l=6150
* Rb = 4 MOhm: quiet current output into the summing node
Cw_out out vss 5f
* estimated wire load
.ends blh
