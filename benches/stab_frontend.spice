* Kazan-Anode stability bench, front-end fixture: one front end as it sits in the channel
* (cells/kazan_anode.spice): bias, charge amplifier, shaper and baseline holder, with the 3 pF
* detector and its 1 nA leakage on IN, VBLR through 1 kOhm and 10 pF, vsh loaded by the
* discriminator's and peak detector's inputs and its wire (lumped 60 fF), vcsa's wire 10 fF.
* Static pins (TP, TAU) through 1 kOhm; TAU code 3 (time-constant factor 0.866, the code the
* calibration picks at tt).
* The bias block's other outputs end in NMOS diodes, as in the blocks they feed.
* measure/stab.py writes one deck a loop of benches/loop_breaks.txt: this fixture, with the
* instance of the loop's block pointed at that block's copy with the loop broken, and a control
* section that reads the loop gain at both speeds (vtp). vdd_c is the corner's supply.
.csparam vdd_c={vdd}
vdd vdd 0 {vdd}
xbias vdd 0 b_csa b_shp b_blh b_disc b_pkd b_pkbuf b_tacbuf b_tac bias
xl_disc b_disc b_disc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_pkd b_pkd b_pkd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_pkbuf b_pkbuf b_pkbuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_tacbuf b_tacbuf b_tacbuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_tac b_tac b_tac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cdet in 0 3p
Ileak in 0 dc 1n
xcsa in vcsa b_csa vmf vdd 0 csa
xshp vcsa vsh vblr blh_i tp tau2 tau1 tau0 b_shp vmf vdd 0 shaper
xblh vsh vblr blh_i b_blh vdd 0 blh
Cl_vsh vsh 0 60f
Cw_vcsa vcsa 0 10f

vblr0 vblr0 0 0.70
Rblr vblr0 vblr 1k
Cblr vblr 0 10p
vtp tp_s 0 {vdd}
vtau2 tau2_s 0 0
vtau1 tau1_s 0 {vdd}
vtau0 tau0_s 0 {vdd}
Rtp tp_s tp 1k
Rtau2 tau2_s tau2 1k
Rtau1 tau1_s tau1 1k
Rtau0 tau0_s tau0 1k
