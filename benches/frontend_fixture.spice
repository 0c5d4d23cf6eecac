* Kazan-Anode front-end bench fixture: bias, charge amplifier, shaper and baseline holder as
* they sit in the channel (cells/kazan_anode.spice), with vsh loaded by the discriminator's and
* peak detector's inputs and its wire (lumped 60 fF). The sensor, VBLR and the digital inputs
* are as in channel_fixture.spice. The bias block's discriminator output is brought out as
* b_disc for the threshold bench. Parameters: q fast ileak tq tp tau2 tau1 tau0.
.subckt frontend in vsh vblr tp tau2 tau1 tau0 b_disc vdd vss
xbias vdd vss b_csa b_shp b_blh b_disc b_pkd b_pkbuf b_tacbuf b_tac bias
xcsa in vcsa b_csa vmf vdd vss csa
xshp vcsa vsh vblr blh_i tp tau2 tau1 tau0 b_shp vmf vdd vss shaper
xblh vsh vblr blh_i b_blh vdd vss blh
Cl_vsh vsh vss 60f
Cw_vcsa vcsa vss 10f
.ends frontend

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
Cdet in 0 3p
Ileak in 0 {ileak}
vqm inq 0 0
Ifast in inq pulse(0 {q*fast/1n} {tq} 0.1n 0.1n 0.9n 1)
Iramp in inq pulse(0 {q*(1-fast)/500n} {tq} 1n 1n 499n 1)
vblr0 vblr0 0 0.70
Rblr vblr0 vblr 1k
Cblr vblr 0 10p
vtp tp_s 0 {tp*vdd}
vtau2 tau2_s 0 {tau2*vdd}
vtau1 tau1_s 0 {tau1*vdd}
vtau0 tau0_s 0 {tau0*vdd}
xbtp tp_s 0 0 vddb vddb tp sky130_fd_sc_hd__buf_2
xbt2 tau2_s 0 0 vddb vddb tau2 sky130_fd_sc_hd__buf_2
xbt1 tau1_s 0 0 vddb vddb tau1 sky130_fd_sc_hd__buf_2
xbt0 tau0_s 0 0 vddb vddb tau0 sky130_fd_sc_hd__buf_2
xdut in vsh vblr tp tau2 tau1 tau0 b_disc vdd 0 frontend
