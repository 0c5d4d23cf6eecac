Kazan-Anode TAC with its output buffer: ramp slope, reset level and top (mismatch bench)
* The TAC (cells/tac.spice) and the TAC_OUT buffer, each from its own bias output, the buffer
* into the readout bus (5 kOhm mux switch, 2 pF). clr (high from the start, low at 0.5 us) and
* run (high from 1 us for 3.5 us, the longest STOP after pf) from sources with 1 ns edges
* through kit buffers. Read at the bus: the reset level before run, the slope between 0.5 and
* 3.0 us of the ramp (mV/ns, 0.12 mV/ns = 0.12 V/us), and the top at the end of the run.
.options num_threads=1 method=gear reltol=1e-4
.csparam vdd_c={vdd}
vdd vdd 0 {vdd}
* bench-side supply of the input buffers (not the IP's current)
vddb vddb 0 {vdd}
xbias vdd 0 b_csa b_shp b_blh b_disc b_pkd b_pkbuf b_tacbuf b_tac bias
xl_csa b_csa b_csa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_shp b_shp b_shp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_blh b_blh b_blh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_disc b_disc b_disc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_pkd b_pkd b_pkd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_pkbuf b_pkbuf b_pkbuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

vclr clr_s 0 pulse({vdd} 0 0.5u 1n 1n 10u 20u)
vrun run_s 0 pulse(0 {vdd} 1u 1n 1n 3.5u 10u)
xbclr clr_s 0 0 vddb vddb clr sky130_fd_sc_hd__buf_2
xbrun run_s 0 0 vddb vddb run sky130_fd_sc_hd__buf_2
xtac run clr vtac b_tac vdd 0 tac
Cw_vtac vtac 0 10f
xtb vtac tac_out b_tacbuf vdd 0 outbuf
Rbus tac_out bus 5k
Cbus bus 0 2p
.save v(bus) v(vtac)

.tran 2n 4.6u 0 2n
.meas tran vl_v find v(bus) at=0.95u
.meas tran va find v(bus) at=1.5u
.meas tran vb find v(bus) at=4.0u
.meas tran top_v find v(bus) at=4.5u
.meas tran slope_mv_per_ns param='(vb - va) / 2.5e-6 * 1e-6'
.end
