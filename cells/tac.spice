* tac -- time-to-amplitude converter for Kazan-Anode (Miller-integrator version)
* C_TAC = 2 pF MIM sits between out and the virtual ground n of an OTA (AMP). run=1: a sink
* of I_RAMP = T/(2*RS) ~0.24 uA pulls charge from n, so out = n + Q/C_TAC rises at I_RAMP/C_TAC
* (0.12 V/us at tt; goes as 1/RC, DR-7). clr=1: MRST shorts C_TAC (out to n): its charge
* cancels locally through the switch (tau = R_on*C_TAC ~2 ns), AMP is then a follower and
* out = n = VL, the reset level made here (DR-4: never VBLR). No reset charge to sink, so the
* reset time hardly depends on corner.
* Reference: lvt NMOS stack (3 equal diodes, bodies on sources) from vdd to the bias diode's
* gate D gives T = vdd/3 + 2D/3 (~1.08 V). OTA1 + MS1/MS2 force T across the string RSA+RSB;
* VL = T*RSB/(RSA+RSB) = 0.22*vdd + 0.44*D. The vdd part cancels D's corner shift
* (D high at ss_cold/1.7 V, low at ff_hot/1.9 V), so VL stays 0.69..0.74 V (tt 0.715 V).
* Supply 2.78 uA at tt (1 uA of it is the bias input), 3.05 uA at ff_hot (bench: 1 uA ideal bias).
* run=0: the ramp sink draws the same current from out instead of n; MPH, a copy of it, feeds
* out, so AMP's pair carries no DC in either state: n does not step between hold and run and
* the sink's drain does not jump at run. A clr-edge boost (MBST) speeds AMP's slew at reset.
* Layout: C_TAC's bottom plate on out (driven), top plate on n.
.subckt tac run clr out bias vdd vss
* --- bias: 1 uA in, NMOS diode; its gate D is also the reference's foot
XMB bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias diode, 1 uA; at 4 uA per W/L it is near its zero-TC point, so D moves with process (ss up) more than with temperature
* --- T = D + (vdd-D)/3: equal lvt NMOS diodes, each body on its own source (exact ratio):
*     each in its own p-well inside a deep n-well (on vdd). lvt NMOS: its Vt moves ~0.13 V over
*     the corners against ~0.38 V for lvt PMOS, so the stack current spans 0.1 nA..75 nA.
XA1 vdd vdd ta1 ta1 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack: each drops (vdd-D)/3 ~0.36 V; 0.1 nA (ss_cold) to 75 nA (ff_hot); WL=4 for matching
XA2 ta1 ta1 t t sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XA1
XA3 t t bias bias sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to XA1; its nA adds to the 1 uA bias diode
* --- OTA1 + MS1/MS2: force T across RSA+RSB (current 2*I_RAMP ~0.48 uA)
XMT1 t1 bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail ~0.1 uA: OTA1 only holds a DC level
XM1A a1 s t1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input (s side): WL=9 for matching (offset x0.66 into VL); its gate is most of T's ~40 fF. W/L 1/4: its Vgs puts t1 low enough that M1B keeps Vds 0.12 V against Vdsat 0.05 V at ss_cold (g1 sits under a1)
XM1B g1 t t1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ input (T side)
XM1C a1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load diode; low W/L so its mismatch adds little offset
XM1D g1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load output
XCC1 g1 s sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ ~75 fF Miller: splits the g1 and s poles of the OTA1 loop
XMS1 s g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ string source, unit 1 of 2 (0.24 uA each); 4/8 for matching with MPC/MPH
XMS2 s g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ string source, unit 2 of 2
XRSA s vl vss sky130_fd_pr__res_high_po w=0.35 l=765 $ upper part of the string
XRSB vl vss vss sky130_fd_pr__res_high_po w=0.35 l=1500 $ lower part: VL = T*RSB/(RSA+RSB)
XCVL vl vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ ~400 fF: holds VL against the kick of AMP's input when n jumps at clr (string ~0.5 MOhm)
* --- ramp current: one unit copy of MS (I_RAMP = I_string/2) into an NMOS mirror
XMPC nm g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy of MS1/MS2: 0.24 uA
XMND nm nm vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS mirror diode
XMNO m nm vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp sink; 2/8 for r_out and matching (ramp current sigma ~3%)
XMPH out g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy into out: supplies the sink's current, so AMP's pair stays balanced (n = VL); costs nothing, the sink draws it anyway
* --- run steering (run=1: sink on n; run=0: sink on out)
XMRI runb run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ run inverter; L=0.35: L=0.15 leaks ~40 nA/um at ff_hot
XMRIP runb run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ run inverter; L=0.35 for leakage
XMSR m run n vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ run switch; small for little charge into n
XMSD m runb out vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dump switch into out (MPH supplies it): m does not jump at run
* --- integrator
XCTAC out n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ C_TAC = 2 pF
XMRST out clr n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ reset switch, NMOS half; with MRSTP <1 kOhm where out and n meet (~0.95 V, 1.7 V, ss_cold): tau ~2 ns
XMRSTP out clrb n vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ reset switch, PMOS half: carries most of it at 0.9-1.3 V (4/0.35 left 23 mV after 20 ns at ss_cold)
XMCI clrb clr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clr inverter; L=0.35: L=0.15 leaked 80 nA at ff_hot
XMCIP clrb clr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clr inverter; drives MRSTP's ~12 fF gate in ~1 ns
* --- AMP: 5-transistor OTA, lvt NMOS pair at ~0.7 V, output = out
XMT3 t3 bias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=8 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ tail 0.75 uA: slews out+n (~100 fF) back to VL after clr; sets AMP's gm
XM3A a3 vl t3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ + input: VL; 8/1 for offset (reset level sigma 5 mV in all); 4/2 slowed the reset (its gate charge kicks VL)
XM3B out n t3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ - input: n
XM3C a3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load diode; small: its pole stays fast (2/4 slowed the reset to 110 ns)
XM3D out a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load output
* --- slew boost for AMP just after clr rises: clr's rising edge lifts gb ~1.1 V through XCK;
*     MBST adds some uA of tail current until MGD (~1.7 uA) drains gb below its Vt (~15 ns);
*     a 20 ns clr leaves n and out short of VL. A short clr ends it early (its falling edge
*     kicks gb below 0; MGD, reversed, restores 0 V). No static current.
XCK clr gb sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ ~20 fF coupling cap: gb jumps ~1.1 V on clr's rising edge
XMGD gb bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ~1.7 uA drain of gb: sets the boost's length (~15 ns); also pulls gb back up from below 0 after clr falls
XMBST t3 gb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ boost tail: a few uA while gb is high; L=4 keeps it moderate so VL is not kicked
Cw_out out vss 5f $ estimated wire load
Cw_n n vss 5f $ estimated wire load
.ends tac
