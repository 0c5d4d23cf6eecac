* pkd: peak detector with peak-found (pf) timing, Kazan-Anode
* vin: shaped signal (baseline 0.70 V, top <= 1.36 V); vh: held voltage (drives outbuf)
* trk=1: 0.5 uA sink on vh, vh follows vin both ways; trk=0 hld=0: peak mode; hld=1: Mh off, Ch holds
* pf: high when Mh's current falls below I_PF (1.4..1.8 nA at tt), i.e. at the peak, and while Mh is off; full-swing CMOS
* bias: 1 uA into the pin, terminated in Mb0; all currents derive from it
* Loop: lvt NMOS pair (18.5 uA), NMOS and PMOS cascodes -> node x -> lvt PMOS source follower -> g (Mh gate)
*       -> Mh -> vh -> R -> Ch. Gd about 55 dB at tt.
* Ma, a copy of Mh (k = 1) on g, feeds k*I(Mh) back into x: at large Mh current it loads x with
* k*gm(Mh), so the loop gain there is gm1/(k*Ch), independent of Mh's 3000x gm range (stability);
* at I_PF its conductance is negligible and x keeps the full gain of the pair.
.subckt pkd vin trk hld vh pf bias vdd vss
* --- bias ---
XMb0 bias bias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias diode, 1 uA at 0.5 uA/sq (weak inversion, low Vdsat for the tail)
XMt tail bias vss vss sky130_fd_pr__nfet_01v8_lvt w=38 l=1 nf=1 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ tail 19 uA (18.5 to the pair, 0.5 from the cascode bias): gm1 for a fast loop at I_PF (DR-5)
XMpr pref bias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA into the PMOS reference diode
XMpd pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS reference diode, 0.5 uA
* --- input stage: lvt NMOS pair, lvt PMOS mirror; output x on the vin side ---
XM1 x1 vin tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ vin side; weak inversion for gm/Id; small gate (5 um2) so the pair's gate charge on Ch stays small
XM2 y1 vh tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ vh side, matched to M1
XM1c x vcn x1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode on M1: raises Gd and hides M1's drain capacitance from x
XM2c y vcn y1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode on M2, matched to M1c
XMcs vcn pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA into the cascode-bias diode
XMcn vcn vcn tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode bias: vcn = tail + Vgs of a dense device, so M1/M2 keep about 0.2 V Vds as vin moves (tt)
XMl2 yp y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror (low-voltage cascode), gates on y
XMl1 xp y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror output, matched to Ml2
XMlc2 y vcp yp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ PMOS cascode: output resistance with a small mirror pole
XMlc1 x vcp xp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ PMOS cascode on the output side, matched to Mlc2
XMcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode bias diode at high density: vcp about vdd - 0.9 V (Ml keeps about 0.25 V)
XMcpn vcp bias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA into the PMOS cascode bias
* --- follower: lvt PMOS, body tied to source (no body effect), drives Mh's gate g ---
XMf vss x g g sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ source follower x -> g; 1/gm about 15 kOhm keeps g's pole near 1 Grad/s
XMfs g pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower current 2.5 uA (5x Mpd)
* --- hold device, its adaptive copy, series R and Ch ---
XMh vh g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Mh: 2 nA..6 uA into Ch; lvt for headroom (vdd - vh >= 0.2 V); L=1 for low DIBL vs its replica
XMa x g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ adaptive copy of Mh, k=1: feeds I(Mh) into x (its conductance k*gm(Mh) sets the high-current loop); Mh limited to about 18 uA
XRh vh hc vss sky130_fd_pr__res_high_po w=0.35 l=3 $ series R about 3.9 kOhm: zero with Ch near 20 MHz; a larger R raises the flat loop gain gm1*R/k at high Mh current
XCh hc vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ Ch = 2 pF, bottom plate (c1) on vss, the quiet node
Cw_vh vh vss 5f $ estimated wire load
Cw_pf pf vss 5f $ estimated wire load
* --- tracking sink: 0.5 uA on vh while trk=1 ---
XMsw vh trk sk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trk switch; L=0.5 for low off-leakage onto vh in hold
XMsk sk bias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA sink (half of Mb0)
* --- hold: Mh and the follower off ---
XMhi_n hldb hld vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hld inverter
XMhi_p hldb hld vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hld inverter
XMsg g hldb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hld: g to vdd, Mh off
XMsx x hldb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hld: x to vdd, follower off (current bounded by the tail)
* --- replica of Mh at I_PF and the PF comparator ---
XMr vpf vpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=1 nf=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ replica: 11x Mh at 11x I_PF, so vpf = Mh's gate voltage at I_PF (I_PF 1.6..2.0 nA at tt)
XMip vpf bias ipm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 11 x I_PF sink (about 20 nA), upper half of a 2 x L=20 stack
XMip2 ipm bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lower half of the stack
XMct ct bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ comparator tail 2 uA
XMc1 c1 g ct vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ comparator input on g; diode load keeps its drain low-impedance (no Miller load on g)
XMc2 c2 vpf ct vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ comparator input on vpf, matched to Mc1
XMcl1 c1 c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load
XMcl2 c2 c2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load, matched to Mcl1
XMcm1 e c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies I(Mc1) to e (1 uA at balance)
XMcm2 c3 c2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies I(Mc2) to the NMOS mirror
XMcn3 c3 c3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS mirror diode
XMcn4 e c3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks I(Mc2) from e: e rises when g > vpf, i.e. I(Mh) < I_PF
XMi1n fb e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
XMi1p fb e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter
XMi2n pf fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output inverter, drives a kit cell input
XMi2p pf fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output inverter
.ends pkd
