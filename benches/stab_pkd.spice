* Kazan-Anode stability bench, peak-detector tracking loop (row pm_pkd), run by measure/stab.py.
* Peak mode (trk = hld = 0 through 1 kOhm): Mh's current is set by a DC sink on vh at 2 nA, 0.1,
* 1, 3 and 6 uA (DR-10: I_PF up to a 100 fC pulse at 0.5 us at the fast corners), with vin at
* 0.7, 1.0 and 1.3 V; vh loaded by the PK_OUT buffer and the readout bus (5 kOhm, 2 pF) and by
* its wire. The loop closes through the pair (vin +, vh -), so its gain is L = T/(1 - T) with
* T = v(vh)/v(vin), 1 kHz to 10 GHz. The pkd is referred to by its cell name alone.
.csparam vdd_c={vdd}
vdd vdd 0 {vdd}
xbias vdd 0 b_csa b_shp b_blh b_disc b_pkd b_pkbuf b_tacbuf b_tac bias
xl_csa b_csa b_csa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_shp b_shp b_shp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_blh b_blh b_blh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_disc b_disc b_disc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_tacbuf b_tacbuf b_tacbuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_tac b_tac b_tac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

vin vin 0 dc 1.0 ac 1
vtrk trk_s 0 0
vhld hld_s 0 0
Rtrk trk_s trk 1k
Rhld hld_s hld 1k
isink vh 0 dc 2e-9
xpkd vin trk hld vh pf b_pkd vdd 0 pkd
Cw_vh vh 0 10f
Cw_pf pf 0 10f
xpkb vh pko b_pkbuf vdd 0 outbuf
Rbus pko bus 5k
Cbus bus 0 2p

.control
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
foreach vi 0.7 1.0 1.3
  alter vin dc = $vi
  foreach ik 2e-9 1e-7 1e-6 3e-6 6e-6
    alter isink dc = $ik
    ac dec 20 1k 10g
    let t = v(vh) / v(vin)
    let lg = t / (1 - t)
    let lm = db(lg)
    let lp = 180 / pi * cph(lg)
    set fname = stab_pkd_v{$vi}_i{$ik}.txt
    wrdata $fname lm lp
    destroy all
  end
end
.endc
