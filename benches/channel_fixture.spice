* Kazan-Anode whole-channel bench fixture, included by the channel decks.
* Sensor model: 3 pF detector with leakage; charge as a 1 ns pulse (fast = 1) or a 500 ns
* ramp (fast = 0), pulled out of IN (electrons arriving) through a 0 V probe vqm.
* References through their source impedances; digital inputs through kit buffers fed from
* sources with 1 ns edges; PK_OUT and TAC_OUT into the readout bus (5 kOhm switch, 2 pF).
* Parameters from the deck: q fast ileak tq tp tau2 tau1 tau0 trim3 trim2 trim1 trim0
*                           vth_fc t_rst_off t_stop t_rst_on
vdd vdd 0 {vdd}
* bench-side supply of the input buffers and output loads (not the IP's current)
vddb vddb 0 {vdd}

Cdet in 0 3p
Ileak in 0 {ileak}
vqm inq 0 0
Ifast in inq pulse(0 {q*fast/1n} {tq} 0.1n 0.1n 0.9n 1)
Iramp in inq pulse(0 {q*(1-fast)/500n} {tq} 1n 1n 499n 1)

* VBLR 0.70 V through 1 kOhm and 10 pF; VTH = VBLR + vth_fc * 6 mV/fC through 10 kOhm, 10 pF
vblr0 vblr0 0 0.70
Rblr vblr0 vblr 1k
Cblr vblr 0 10p
vth0 vth0 0 {0.70 + vth_fc*6m}
Rvth vth0 vth 10k
Cvth vth 0 10p

* Digital inputs: source with 1 ns edges -> sky130_fd_sc_hd__buf_2 -> pin
vtp tp_s 0 {tp*vdd}
vtau2 tau2_s 0 {tau2*vdd}
vtau1 tau1_s 0 {tau1*vdd}
vtau0 tau0_s 0 {tau0*vdd}
vtrim3 trim3_s 0 {trim3*vdd}
vtrim2 trim2_s 0 {trim2*vdd}
vtrim1 trim1_s 0 {trim1*vdd}
vtrim0 trim0_s 0 {trim0*vdd}
vrst rst_s 0 pwl(0 {vdd} {t_rst_off} {vdd} {t_rst_off+1n} 0 {t_rst_on} 0 {t_rst_on+1n} {vdd})
vstop stop_s 0 pwl(0 0 {t_stop} 0 {t_stop+1n} {vdd} {t_stop+200n} {vdd} {t_stop+201n} 0)
xbtp tp_s 0 0 vddb vddb tp sky130_fd_sc_hd__buf_2
xbt2 tau2_s 0 0 vddb vddb tau2 sky130_fd_sc_hd__buf_2
xbt1 tau1_s 0 0 vddb vddb tau1 sky130_fd_sc_hd__buf_2
xbt0 tau0_s 0 0 vddb vddb tau0 sky130_fd_sc_hd__buf_2
xbr3 trim3_s 0 0 vddb vddb trim3 sky130_fd_sc_hd__buf_2
xbr2 trim2_s 0 0 vddb vddb trim2 sky130_fd_sc_hd__buf_2
xbr1 trim1_s 0 0 vddb vddb trim1 sky130_fd_sc_hd__buf_2
xbr0 trim0_s 0 0 vddb vddb trim0 sky130_fd_sc_hd__buf_2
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
