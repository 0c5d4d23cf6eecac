* ------------------------------------------------------------------------------------------------
* kazan_anode: the channel top of Kazan-Anode, an anode readout channel for pixelated CdZnTe sensors (SKY130, 1.8 V)
* ------------------------------------------------------------------------------------------------
* The channel top: charge amplifier, shaper, baseline holder, discriminator, peak detector with
* peak-found timing, TAC, two output buffers, bias, and the event sequencer (kit standard cells,
* build/rtl/sequencer.spice, synthesised from rtl/sequencer.sv).
* Pins: IN anode (electrons give a positive shaped pulse); VBLR baseline reference 0.70 V;
* VTH absolute threshold; TP 0: 0.5 us, 1: 1 us; TAU[2:0] time-constant trim; TRIM[3:0]
* threshold trim (code 8 zero, 0.3 fC a step); RST clear; STOP stops the TAC; PK_OUT and
* TAC_OUT into the readout bus; FLAG peak found while armed; VALID TAC stopped after a found peak.
* TAU[2:0] is set on each chip by a test-pulse calibration at its operating supply and
* temperature (the code whose 1 us peaking time is nearest 1 us, kept for 0.5 us), and set again
* when the temperature moves. A code set at 27 C and held gives a peaking time more than 10% long
* at 85 C on a fast die.
* RST is held for at least 0.3 us. A 20 ns RST leaves TAC_OUT below its reset level for the next
* event.
.subckt kazan_anode in vblr vth tp tau2 tau1 tau0 trim3 trim2 trim1 trim0 rst stop
+ pk_out tac_out flag valid vdd vss

* Bias: one 1 uA current into each block's bias pin
xbias vdd vss b_csa b_shp b_blh b_disc b_pkd b_pkbuf b_tacbuf b_tac bias

* Analog chain
xcsa in vcsa b_csa vmf vdd vss csa
xshp vcsa vsh vblr blh_i tp tau2 tau1 tau0 b_shp vmf vdd vss shaper
xblh vsh vblr blh_i b_blh vdd vss blh
xdisc vsh vth trim3 trim2 trim1 trim0 disc b_disc vdd vss disc
xpkd vsh trk hld vh pf b_pkd vdd vss pkd
xpkbuf vh pk_out b_pkbuf vdd vss outbuf
xtac tac_run clr vtac b_tac vdd vss tac
xtacbuf vtac tac_out b_tacbuf vdd vss outbuf

* Event sequencer (kit cells)
xseq disc pf stop rst trk hld tac_run clr flag valid vdd vss sequencer

* Estimated wire loads on the long nets (routing across the channel, about 0.1 fF/um)
Cw_vsh vsh vss 30f
Cw_vcsa vcsa vss 10f
Cw_vh vh vss 10f
Cw_vtac vtac vss 10f
Cw_disc disc vss 10f
Cw_pf pf vss 10f
Cw_trk trk vss 15f
Cw_hld hld vss 15f
Cw_run tac_run vss 15f
Cw_clr clr vss 15f
Cw_bcsa b_csa vss 20f
Cw_bshp b_shp vss 20f
Cw_bblh b_blh vss 20f
Cw_bdisc b_disc vss 20f
Cw_bpkd b_pkd vss 20f
Cw_bpkbuf b_pkbuf vss 20f
Cw_btacbuf b_tacbuf vss 20f
Cw_btac b_tac vss 20f
.ends kazan_anode
