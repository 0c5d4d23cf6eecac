* Kazan-Anode stability bench, held-amplitude output buffer (row pm_pkbuf), run by measure/stab.py.
* The output buffer (cells/outbuf.spice) from its own bias output, into the readout bus (5 kOhm
* mux switch and 2 pF, no DC load), input at 0.65, 1.0 and 1.45 V
* (its range in the channel: vh from the baseline, 0.70 V, to full scale, 1.36 V).
* Unity feedback through its pair, so L = T/(1 - T) with T = v(out)/v(in), 1 kHz to 10 GHz.
.csparam vdd_c={vdd}
vdd vdd 0 {vdd}
xbias vdd 0 b_csa b_shp b_blh b_disc b_pkd b_pkbuf b_tacbuf b_tac bias
xl_csa b_csa b_csa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_shp b_shp b_shp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_blh b_blh b_blh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_disc b_disc b_disc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_pkd b_pkd b_pkd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_tacbuf b_tacbuf b_tacbuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_tac b_tac b_tac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vin vin 0 dc 1.0 ac 1
xbuf vin out b_pkbuf vdd 0 outbuf
Rbus out bus 5k
Cbus bus 0 2p

.control
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
foreach vi 0.65 1.0 1.45
  alter vin dc = $vi
  ac dec 20 1k 10g
  let t = v(out) / v(vin)
  let lg = t / (1 - t)
  let lm = db(lg)
  let lp = 180 / pi * cph(lg)
  set fname = stab_pkbuf_v{$vi}.txt
  wrdata $fname lm lp
  destroy all
end
.endc
