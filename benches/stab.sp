Kazan-Anode stability bench: loop gain of each feedback amplifier in .ac
* Each loop is a separate test circuit with its own bias block, driven by its own AC source.
* Unity-feedback loops (peak detector tracking loop, both output buffers): the loop gain is
* taken from the closed-loop response T = v(out)/v(in) as L = T/(1 - T), exact where the input
* and the fed-back output enter the same differential pair. measure/stab.py reads the phase
* margin at each crossover; each loop's figure is the worst of its cases.
*  pkd:    peak mode (trk = hld = 0), Mh's current set by a DC sink on vh: 2 nA, 0.1, 1, 3 and
*          6 uA (DR-10), vin 0.7, 1.0 and 1.3 V; vh loaded by the PK_OUT buffer and the bus.
*  pkbuf:  the PK_OUT buffer into the readout bus (5 kOhm, 2 pF), input 0.65, 1.0, 1.45 V.
*  tacbuf: the TAC_OUT buffer into the readout bus, input 0.65, 1.0, 1.35 V.
* Loops closed inside a block are broken in a copy of that block written at build time by
* scripts/loop_break.py from benches/loop_breaks.txt (a 1 GH inductor keeps the DC loop, an AC
* source through 1 kF drives the amplifier side): L = -v(node)/v(node__amp), 1 Hz to 1 GHz,
* TAU code 3, both speeds, 1 nA leakage, 3 pF detector, VBLR through 1 kOhm and 10 pF, vsh
* loaded with 60 fF; each test circuit has its own bias block.
*  csa:     the charge amplifier's loop (M1's gate);
*  shaper1: section 1's charge amplifier (a1), its follower (buf) and the CR amplifier (a2);
*  shaper2: the complex pair's amplifier (sk2);
*  blh:     the baseline holder's loop around the shaper.
.options num_threads=1
.include ../build/stab/breaks.spice
.csparam vdd_c={vdd}
vdd vdd 0 {vdd}
vtp tp 0 {vdd}
vt2 t2 0 0
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
vbl0 vbl0 0 0.70

* --- front-end test circuits, one for each loop broken inside a block
xb_csa vdd 0 bc_csa bs_csa bb_csa n4_csa n5_csa n6_csa n7_csa n8_csa bias
Cdet_csa in_csa 0 3p
Ileak_csa in_csa 0 1n
Rbl_csa vbl0 vblr_csa 1k
Cbl_csa vblr_csa 0 10p
xc_csa in_csa vcsa_csa bc_csa vmf_csa vdd 0 csa__csa
xs_csa vcsa_csa vsh_csa vblr_csa blhi_csa tp t2 t1 t0 bs_csa vmf_csa vdd 0 shaper
xh_csa vsh_csa vblr_csa blhi_csa bb_csa vdd 0 blh
Cl_csa vsh_csa 0 60f
xb_a1 vdd 0 bc_a1 bs_a1 bb_a1 n4_a1 n5_a1 n6_a1 n7_a1 n8_a1 bias
Cdet_a1 in_a1 0 3p
Ileak_a1 in_a1 0 1n
Rbl_a1 vbl0 vblr_a1 1k
Cbl_a1 vblr_a1 0 10p
xc_a1 in_a1 vcsa_a1 bc_a1 vmf_a1 vdd 0 csa
xs_a1 vcsa_a1 vsh_a1 vblr_a1 blhi_a1 tp t2 t1 t0 bs_a1 vmf_a1 vdd 0 shaper__a1
xh_a1 vsh_a1 vblr_a1 blhi_a1 bb_a1 vdd 0 blh
Cl_a1 vsh_a1 0 60f
xb_buf vdd 0 bc_buf bs_buf bb_buf n4_buf n5_buf n6_buf n7_buf n8_buf bias
Cdet_buf in_buf 0 3p
Ileak_buf in_buf 0 1n
Rbl_buf vbl0 vblr_buf 1k
Cbl_buf vblr_buf 0 10p
xc_buf in_buf vcsa_buf bc_buf vmf_buf vdd 0 csa
xs_buf vcsa_buf vsh_buf vblr_buf blhi_buf tp t2 t1 t0 bs_buf vmf_buf vdd 0 shaper__buf
xh_buf vsh_buf vblr_buf blhi_buf bb_buf vdd 0 blh
Cl_buf vsh_buf 0 60f
xb_a2 vdd 0 bc_a2 bs_a2 bb_a2 n4_a2 n5_a2 n6_a2 n7_a2 n8_a2 bias
Cdet_a2 in_a2 0 3p
Ileak_a2 in_a2 0 1n
Rbl_a2 vbl0 vblr_a2 1k
Cbl_a2 vblr_a2 0 10p
xc_a2 in_a2 vcsa_a2 bc_a2 vmf_a2 vdd 0 csa
xs_a2 vcsa_a2 vsh_a2 vblr_a2 blhi_a2 tp t2 t1 t0 bs_a2 vmf_a2 vdd 0 shaper__a2
xh_a2 vsh_a2 vblr_a2 blhi_a2 bb_a2 vdd 0 blh
Cl_a2 vsh_a2 0 60f
xb_sk2 vdd 0 bc_sk2 bs_sk2 bb_sk2 n4_sk2 n5_sk2 n6_sk2 n7_sk2 n8_sk2 bias
Cdet_sk2 in_sk2 0 3p
Ileak_sk2 in_sk2 0 1n
Rbl_sk2 vbl0 vblr_sk2 1k
Cbl_sk2 vblr_sk2 0 10p
xc_sk2 in_sk2 vcsa_sk2 bc_sk2 vmf_sk2 vdd 0 csa
xs_sk2 vcsa_sk2 vsh_sk2 vblr_sk2 blhi_sk2 tp t2 t1 t0 bs_sk2 vmf_sk2 vdd 0 shaper__sk2
xh_sk2 vsh_sk2 vblr_sk2 blhi_sk2 bb_sk2 vdd 0 blh
Cl_sk2 vsh_sk2 0 60f
xb_blh vdd 0 bc_blh bs_blh bb_blh n4_blh n5_blh n6_blh n7_blh n8_blh bias
Cdet_blh in_blh 0 3p
Ileak_blh in_blh 0 1n
Rbl_blh vbl0 vblr_blh 1k
Cbl_blh vblr_blh 0 10p
xc_blh in_blh vcsa_blh bc_blh vmf_blh vdd 0 csa
xs_blh vcsa_blh vsh_blh vblr_blh blhi_blh tp t2 t1 t0 bs_blh vmf_blh vdd 0 shaper
xh_blh vsh_blh vblr_blh blhi_blh bb_blh vdd 0 blh__blh
Cl_blh vsh_blh 0 60f

* --- pkd tracking loop
xbp vdd 0 n1 n2 n3 n4 b_pkd b_pkbuf n7 n8 bias
vpin pin 0 dc 1.0 ac 1
vtrk trk0 0 0
vhld hld0 0 0
isink vh 0 dc 2e-9
xpkd pin trk0 hld0 vh pf b_pkd vdd 0 pkd
xpkb vh pko b_pkbuf vdd 0 outbuf
Rpkbus pko pkbus 5k
Cpkbus pkbus 0 2p

* --- PK_OUT buffer
xbb vdd 0 m1 m2 m3 m4 m5 b_ob m7 m8 bias
vobin obin 0 dc 1.0 ac 1
xob obin obo b_ob vdd 0 outbuf
Robbus obo obbus 5k
Cobbus obbus 0 2p

* --- TAC_OUT buffer
xbt vdd 0 k1 k2 k3 k4 k5 k6 b_tb k8 bias
vtbin tbin 0 dc 1.0 ac 1
xtb tbin tbo b_tb vdd 0 outbuf
Rtbbus tbo tbbus 5k
Ctbbus tbbus 0 2p

.control
set wr_singlescale
set wr_vecnames
foreach tpv 1 0
  let vtpv = $tpv * vdd_c
  alter vtp = $&vtpv
  ac dec 40 1 1g
  let lg = -v(in_csa) / v(xc_csa.in__amp)
  let lm = db(lg)
  let lp = 180 / pi * cph(lg)
  set fname = stab_csa_csatp{$tpv}.txt
  wrdata $fname lm lp
  let lg = -v(xs_a1.s1) / v(xs_a1.s1__amp)
  let lm = db(lg)
  let lp = 180 / pi * cph(lg)
  set fname = stab_shaper1_a1tp{$tpv}.txt
  wrdata $fname lm lp
  let lg = -v(xs_buf.sb1) / v(xs_buf.sb1__amp)
  let lm = db(lg)
  let lp = 180 / pi * cph(lg)
  set fname = stab_shaper1_buftp{$tpv}.txt
  wrdata $fname lm lp
  let lg = -v(blhi_a2) / v(xs_a2.blh__amp)
  let lm = db(lg)
  let lp = 180 / pi * cph(lg)
  set fname = stab_shaper1_a2tp{$tpv}.txt
  wrdata $fname lm lp
  let lg = -v(xs_sk2.sb2) / v(xs_sk2.sb2__amp)
  let lm = db(lg)
  let lp = 180 / pi * cph(lg)
  set fname = stab_shaper2_sk2tp{$tpv}.txt
  wrdata $fname lm lp
  let lg = -v(vsh_blh) / v(xh_blh.vsh__amp)
  let lm = db(lg)
  let lp = 180 / pi * cph(lg)
  set fname = stab_blh_blhtp{$tpv}.txt
  wrdata $fname lm lp
  destroy all
end
foreach vi 0.7 1.0 1.3
  alter vpin dc = $vi
  foreach ik 2e-9 1e-7 1e-6 3e-6 6e-6
    alter isink dc = $ik
    ac dec 40 1k 10g
    let t = v(vh) / v(pin)
    let lg = t / (1 - t)
    let lm = db(lg)
    let lp = 180 / pi * cph(lg)
    set fname = stab_pkd_v{$vi}_i{$ik}.txt
    wrdata $fname lm lp
    destroy all
  end
end
foreach vi 0.65 1.0 1.45
  alter vobin dc = $vi
  ac dec 40 1k 10g
  let t = v(obo) / v(obin)
  let lg = t / (1 - t)
  let lm = db(lg)
  let lp = 180 / pi * cph(lg)
  set fname = stab_pkbuf_v{$vi}.txt
  wrdata $fname lm lp
  destroy all
end
foreach vi 0.65 1.0 1.35
  alter vtbin dc = $vi
  ac dec 40 1k 10g
  let t = v(tbo) / v(tbin)
  let lg = t / (1 - t)
  let lm = db(lg)
  let lp = 180 / pi * cph(lg)
  set fname = stab_tacbuf_v{$vi}.txt
  wrdata $fname lm lp
  destroy all
end
.endc
.end
