* Kazan-Anode front-end bench fixture: bias, charge amplifier, shaper and baseline holder as
* they sit in the channel (cells/kazan_anode.spice), with vsh loaded by the discriminator's and
* peak detector's inputs and its wire (lumped 60 fF). The bias block's discriminator output is
* brought out as b_disc for the threshold bench. Sensor, VBLR and digital inputs as in
* channel_fixture.spice; the decks set the sources by `alter`; vdd_c is the corner's supply.
.subckt frontend in vsh vblr tp tau2 tau1 tau0 b_disc vdd vss
xbias vdd vss b_csa b_shp b_blh b_disc b_pkd b_pkbuf b_tacbuf b_tac bias
xcsa in vcsa b_csa vmf vdd vss csa
xshp vcsa vsh vblr blh_i tp tau2 tau1 tau0 b_shp vmf vdd vss shaper
xblh vsh vblr blh_i b_blh vdd vss blh
Cl_vsh vsh vss 60f
Cw_vcsa vcsa vss 10f
.ends frontend

.csparam vdd_c={vdd}
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
Cdet in 0 3p
Ileak in 0 dc 1n
vqm inq 0 0
Ifast in inq pulse(0 0 1e-6 0.1e-9 0.1e-9 0.9e-9 1) ac 1
Iramp in inq pulse(0 0 1e-6 1e-9 1e-9 499e-9 1)
vblr0 vblr0 0 0.70
Rblr vblr0 vblr 1k
Cblr vblr 0 10p
vtp tp_s 0 {vdd}
vtau2 tau2_s 0 0
vtau1 tau1_s 0 0
vtau0 tau0_s 0 0
* static configuration pins (TP, TAU): DC levels through 1 kOhm, as from the chip's
* configuration register (as in channel_fixture.spice)
Rtp tp_s tp 1k
Rt2 tau2_s tau2 1k
Rt1 tau1_s tau1 1k
Rt0 tau0_s tau0 1k
xdut in vsh vblr tp tau2 tau1 tau0 b_disc vdd 0 frontend
