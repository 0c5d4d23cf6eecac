* Kazan-Anode whole-channel bench fixture, included by the channel decks.
* Sensor model: 3 pF detector with 1 nA leakage (ileak); charge as a 1 ns pulse (ifast) or a
* 500 ns ramp (iramp), pulled out of IN (electrons arriving) through a 0 V probe vqm; ifast2 is
* a second fast charge for sequence runs. References through their source impedances; static
* configuration pins through 1 kOhm; RST and STOP through kit buffers fed from sources with 1 ns
* edges; PK_OUT and TAC_OUT into the readout bus (5 kOhm switch, 2 pF). The decks set every
* source by `alter` before each run (no reset: one parse, one mismatch draw); vdd_c is the
* corner's supply for them.
* Defaults: no charge, TP = 1, TAU code 0, TRIM code 8, RST held high, STOP low.
* The decks integrate with Gear at reltol 1e-4 with the KLU solver: trapezoidal integration at
* the 2 ns step rang on the kit flip-flops' internal nodes, and at the default reltol 1e-3 they
* missed clean clock edges or switched on falling ones (doc/failures.md).
.csparam vdd_c={vdd}
vdd vdd 0 {vdd}
* bench-side supply of the input buffers and output loads (not the IP's current)
vddb vddb 0 {vdd}

Cdet in 0 3p
Ileak in 0 dc 1n
vqm inq 0 0
Ifast in inq pulse(0 0 1e-6 0.1e-9 0.1e-9 0.9e-9 1)
Iramp in inq pulse(0 0 1e-6 1e-9 1e-9 499e-9 1)
Ifast2 in inq pulse(0 0 1e-6 0.1e-9 0.1e-9 0.9e-9 1)

* VBLR 0.70 V through 1 kOhm and 10 pF; VTH 1 fC (6 mV) above it through 10 kOhm and 10 pF
vblr0 vblr0 0 0.70
Rblr vblr0 vblr 1k
Cblr vblr 0 10p
vth0 vth0 0 0.706
Rvth vth0 vth 10k
Cvth vth 0 10p

* Static configuration pins (TP, TAU, TRIM): DC levels through 1 kOhm, as from the chip's
* configuration register; a run changes them only between transients.
vtp tp_s 0 {vdd}
vtau2 tau2_s 0 0
vtau1 tau1_s 0 0
vtau0 tau0_s 0 0
vtrim3 trim3_s 0 {vdd}
vtrim2 trim2_s 0 0
vtrim1 trim1_s 0 0
vtrim0 trim0_s 0 0
Rtp tp_s tp 1k
Rtau2 tau2_s tau2 1k
Rtau1 tau1_s tau1 1k
Rtau0 tau0_s tau0 1k
Rtrim3 trim3_s trim3 1k
Rtrim2 trim2_s trim2 1k
Rtrim1 trim1_s trim1 1k
Rtrim0 trim0_s trim0 1k
* Event inputs (RST, STOP): source with 1 ns edges -> sky130_fd_sc_hd__buf_2 -> pin
vrst rst_s 0 pwl(0 {vdd} 1 {vdd})
vstop stop_s 0 pwl(0 0 1 0)
xbrst rst_s 0 0 vddb vddb rst sky130_fd_sc_hd__buf_2
xbstop stop_s 0 0 vddb vddb stop sky130_fd_sc_hd__buf_2

xdut in vblr vth tp tau2 tau1 tau0 trim3 trim2 trim1 trim0 rst stop pk_out tac_out flag valid
+ vdd 0 kazan_anode

* Readout bus: 5 kOhm mux switch and 2 pF, no DC load; FLAG and VALID into kit cell inputs
Rpkbus pk_out pk 5k
Cpkbus pk 0 2p
Rtacbus tac_out tac 5k
Ctacbus tac 0 2p
xlflag flag 0 0 vddb vddb flag_l sky130_fd_sc_hd__buf_2
xlvalid valid 0 0 vddb vddb valid_l sky130_fd_sc_hd__buf_2
