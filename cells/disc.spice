* ------------------------------------------------------------------------------------------------
* disc: continuous-time threshold comparator with a 4-bit trim
* ------------------------------------------------------------------------------------------------
* out = 1 when inp > vth + (code-8)*LSB, code = 8*trim3+4*trim2+2*trim1+trim0, LSB ~ 1.8 mV.
* Stage 1: lvt NMOS pair (MI1 inp, MI2 vth), lvt PMOS mirror load (diode on d1, output d2).
* Trim (DR-6): unit sinks (NMOS W=1.04 L=16, 16.6 um2, ~50 nA each) pull current from the load nodes:
* 8 fixed units on d1 lower the threshold by 8 LSB, the code's units on d2 raise it by code LSB;
* LSB = I_unit/gm(MI), both from the same bias, so LSB ~ n*kT/q*(I_unit/I_pair).
* Hysteresis: while out=1, MH sinks ~1.7 units on d1 (threshold falls ~3 mV = 0.5 fC).
* MCL (regular-Vt PMOS diode) clamps d2 ~0.2 V under its trip level so it recovers fast.
* Stage 2: lvt PMOS common source (MP2) on d2 against an NMOS sink; then a CMOS inverter -> out.
* Supply ~4.1 uA at tt (bias 1, tail 2, trim 0.4-1.1, stage 2 0.5).
.subckt disc inp vth trim3 trim2 trim1 trim0 out bias vdd vss
* --- bias: 1 uA into a diode of 20 unit widths
XMB bias bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=16 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ block bias diode, 1 uA; 20 unit widths -> unit = 50 nA
XMT tail bias vss vss sky130_fd_pr__nfet_01v8 w=40 l=16 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ tail 2 uA: 1 uA a side, gm ~30 uS (weak inversion)
* --- input pair and load
XMI1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input: WL=40 -> pair sigma 1.2 mV; lvt keeps the tail >0.15 V at inp 0.70
XMI2 d2 vth tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ threshold input, matched to MI1
XML1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load diode: lvt for headroom at 1.7 V; W/L 0.5 -> low gm/I, ~1.4 mV input-referred pair sigma
XML2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load mirror output, matched to ML1
XMCL d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clamp: regular-Vt diode holds d2 within ~0.2 V under its trip level (fast recovery)
* --- trim DAC: fixed 8 units on d1 (through always-on switches), code units on d2
XMF0 f0 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ fixed unit (16 um2): -1 LSB
XMFS0 d1 vdd f0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always-on switch, matches the code switches
XMF1 f1 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ fixed unit (16 um2): -1 LSB
XMFS1 d1 vdd f1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always-on switch, matches the code switches
XMF2 f2 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ fixed unit (16 um2): -1 LSB
XMFS2 d1 vdd f2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always-on switch, matches the code switches
XMF3 f3 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ fixed unit (16 um2): -1 LSB
XMFS3 d1 vdd f3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always-on switch, matches the code switches
XMF4 f4 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ fixed unit (16 um2): -1 LSB
XMFS4 d1 vdd f4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always-on switch, matches the code switches
XMF5 f5 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ fixed unit (16 um2): -1 LSB
XMFS5 d1 vdd f5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always-on switch, matches the code switches
XMF6 f6 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ fixed unit (16 um2): -1 LSB
XMFS6 d1 vdd f6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always-on switch, matches the code switches
XMF7 f7 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ fixed unit (16 um2): -1 LSB
XMFS7 d1 vdd f7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always-on switch, matches the code switches
XMU0_0 u0_0 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ unit of trim0 (16 um2): +1 LSB
XMUS0_0 d2 trim0 u0_0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, on when trim0=1
XMU1_0 u1_0 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ unit of trim1 (16 um2): +1 LSB
XMUS1_0 d2 trim1 u1_0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, on when trim1=1
XMU1_1 u1_1 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ unit of trim1 (16 um2): +1 LSB
XMUS1_1 d2 trim1 u1_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, on when trim1=1
XMU2_0 u2_0 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ unit of trim2 (16 um2): +1 LSB
XMUS2_0 d2 trim2 u2_0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, on when trim2=1
XMU2_1 u2_1 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ unit of trim2 (16 um2): +1 LSB
XMUS2_1 d2 trim2 u2_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, on when trim2=1
XMU2_2 u2_2 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ unit of trim2 (16 um2): +1 LSB
XMUS2_2 d2 trim2 u2_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, on when trim2=1
XMU2_3 u2_3 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ unit of trim2 (16 um2): +1 LSB
XMUS2_3 d2 trim2 u2_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, on when trim2=1
XMU3_0 u3_0 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ unit of trim3 (16 um2): +1 LSB
XMUS3_0 d2 trim3 u3_0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, on when trim3=1
XMU3_1 u3_1 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ unit of trim3 (16 um2): +1 LSB
XMUS3_1 d2 trim3 u3_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, on when trim3=1
XMU3_2 u3_2 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ unit of trim3 (16 um2): +1 LSB
XMUS3_2 d2 trim3 u3_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, on when trim3=1
XMU3_3 u3_3 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ unit of trim3 (16 um2): +1 LSB
XMUS3_3 d2 trim3 u3_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, on when trim3=1
XMU3_4 u3_4 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ unit of trim3 (16 um2): +1 LSB
XMUS3_4 d2 trim3 u3_4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, on when trim3=1
XMU3_5 u3_5 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ unit of trim3 (16 um2): +1 LSB
XMUS3_5 d2 trim3 u3_5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, on when trim3=1
XMU3_6 u3_6 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ unit of trim3 (16 um2): +1 LSB
XMUS3_6 d2 trim3 u3_6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, on when trim3=1
XMU3_7 u3_7 bias vss vss sky130_fd_pr__nfet_01v8 w=1.04 l=16 nf=1 ad=0.3016 as=0.3016 pd=2.66 ps=2.66 $ unit of trim3 (16 um2): +1 LSB
XMUS3_7 d2 trim3 u3_7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, on when trim3=1
* --- hysteresis
XMH h bias vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=16 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ hysteresis sink ~85 nA: -3 mV while out=1
XMHS d1 out h vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, on while out=1 (positive feedback)
* --- stage 2 and output
XMP2 x d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ common source on d2: ~MN2's current at balance; small gate (fast d2)
XMN2 x bias vss vss sky130_fd_pr__nfet_01v8 w=10 l=16 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sink 0.5 uA: x falls when MP2 turns off; trip sits at balance
XMOP out x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output inverter, drives a sky130_fd_sc_hd input
XMON out x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output inverter
Cw_out out vss 5f $ estimated wire load
.ends disc
