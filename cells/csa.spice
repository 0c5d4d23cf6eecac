* csa -- Kazan-Anode charge-sensitive amplifier (folded cascode, PMOS input, Cf = 1 pF)
* Ports: in out bias vmf vdd vss
*   in   : pixel anode (3 pF sensor, <= 1 nA leakage)
*   out  : vcsa, +Q/Cf for electrons (negative charge) into in
*   bias : 1 uA into the pin from the bias block
*   vmf  : gate voltage of the reset device Mf, exported so the shaper's N*Mf pole-zero legs
*          share it (the one extra port allowed by the brief, appended after bias)
* Levels: in sits at VDD - Vsg(M1) (0.83 V at tt; 0.62 V ss_cold, 1.06 V ff_hot), not at the
* plan's 1.2 V: Mf's gate (in + Vgs of a body-biased lvt NMOS, 1.43 V at tt) must stay below
* VDD at every corner. Out then has ~0.7 V of room above its DC level (100 fC: 95-122 mV).
* Supply current 56 uA at tt (M1 49 uA), 60.6 uA at ss_cold, 52.7 uA at ff_hot.
.subckt csa in out bias vmf vdd vss
* ---- bias: 1 uA terminated in a diode NMOS; all currents derive from it
XMb    bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference diode, long L for mirror accuracy
XMn1   nbp bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA into the PMOS bias diode
XMpb   nbp nbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS bias diode, 1 uA
XMpc   vcasd nbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA into the cascode bias diode
XMcb   vcasd vcasd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* weak diode: Vcas = Vgs(M2) + about 0.3 V for M3
XRfc   vcasd vcas vss sky130_fd_pr__res_high_po w=0.5 l=1537
* 1 MOhm + 2 pF: filters the small diode's 1/f noise off the cascode gate
XCfc   vcas vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* 2 pF
* ---- noise filters: M3 copies the bias diode's noise current x55 and M4 x5 into the signal
* path; RC filters on their gates put those corners far below the shaper's band
XRf3   bias b3f vss sky130_fd_pr__res_high_po w=0.5 l=7690
* 5 MOhm: with Cf3 and M3's own gate (~3 pF) the corner is ~2.5 kHz; its 4kTR then adds
* only a few % to M1's white noise in the shaper's band
XCf3   b3f vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
* 10 pF
XRf4   nbp nbpf vss sky130_fd_pr__res_high_po w=0.5 l=1537
* 1 MOhm
XCf4   nbpf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 5 pF to vdd (PMOS gate)
XCmf   vmf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* 5 pF on Mf's gate: filters the replicas' noise (the shaper's Mf copies share it, and the
* common part cancels through the pole-zero network)
* ---- signal path
XM1    x in vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=0.6 nf=1 ad=104.4 as=104.4 pd=720.6 ps=720.6
* input: ~49 uA in weak inversion, gm ~1.1 mS; Cgg ~0.9 pF, about Cdet/3 for noise at 3 pF
XM3    x b3f vss vss sky130_fd_pr__nfet_01v8 w=92 l=4 nf=1 ad=26.68 as=26.68 pd=184.6 ps=184.6
* fold sink ~53 uA, mirrored x46 from the bias diode (W set for Vds(x) ~0.2 V); long L
XM2    out vcas x vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS cascode, 5 uA; its gm/Cx sets the non-dominant pole well above the loop crossover
XM4    out nbpf vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=2 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* PMOS load ~4.5 uA, long L for output resistance; M1 gets the rest of M3's 53 uA
XCf    out in sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
* Cf = 1 pF: 100 fC -> 0.1 V step
* reset device Mf: three lvt NMOS in series, total L/W = 43.5/0.42 = 104 (>= 100)
XMfa   out vmf mfa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=14.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfb   mfa vmf mfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=14.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfc   mfb vmf in vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=14.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- Mf gate bias: replica of the input level, plus four replica Mf stacks at ~2.2 nA each,
* so Mf saturates near 2.2 nA and passes 1 nA leakage with ~15 mV across it (simulated)
XMpr   rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.6 nf=1 ad=2.09 as=2.09 pd=14.98 ps=14.98
* M1 copy at 1/50 size and 1/50 current: rep sits at in's level
XMnr   rep bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA sink for the replica diode
XMn2   np2 bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 50 nA into the small PMOS diode
XMpd2  np2 np2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode for the nA reference
XMpm   vmf np2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 9 nA into the four Mf replicas: Mf saturates near 2.2 nA (1 nA leakage at ~20 mV;
* a low saturation current keeps Mf's noise 2q(If+Ir) near that of the leakage)
XMr1a  vmf vmf r1a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=14.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr1b  r1a vmf r1b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=14.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr1c  r1b vmf rep vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=14.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr2a  vmf vmf r2a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=14.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr2b  r2a vmf r2b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=14.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr2c  r2b vmf rep vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=14.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr3a  vmf vmf r3a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=14.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr3b  r3a vmf r3b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=14.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr3c  r3b vmf rep vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=14.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr4a  vmf vmf r4a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=14.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr4b  r4a vmf r4b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=14.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMr4c  r4b vmf rep vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=14.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_out out vss 5f
* estimated wire load
Cw_vmf vmf vss 5f
* estimated wire load
.ends csa
