Kazan-Anode peak detector alone: held error and pf delay at four amplitudes (mismatch bench)
* The peak detector (cell pkd, by name) from its own bias output, vh loaded by the PK_OUT buffer
* and the readout bus. Its input is the shaper's output for a 500 ns charge ramp, as the walk
* row drives the channel: a CR-RC^4 response peaking 1 us after a fast charge, taken over a
* 500 ns ramp that starts at t0 = 0.3 us (the step response F(x) = 1 - exp(-4x) (1 + 4x + 8x^2
* + 32/3 x^3 + 32/3 x^4), x = (t - t0)/1 us, less itself 0.5 us later; its top, 0.37508 at
* x = 1.271, is scaled to 2, 5, 20 and 100 fC at 6 mV/fC above the 0.70 V baseline), through the
* shaper's output resistor (5 kOhm) into its 4 pF and the 60 fF of the vsh net. trk is high
* (tracking) until the pulse crosses 6 mV (the threshold, 1 fC) plus 50 ns for the
* discriminator and the sequencer, then falls through a kit buffer with a 1 ns edge; hld is pf
* while trk is low (a kit nor2b: the sequencer sets hld on pf while armed), so Mh is turned off
* once the peak is found. One transient an amplitude (2 ns maximum step, reltol 1e-4 for the
* held value's 0.1 mV), to 2 us after pf as the INL row reads it; measure/pkd_hold.py reads the
* records pkd_hold_q<fC>.txt. One parse, one mismatch draw for all four (alter only). x (Mh's
* gate) and vpf (the replica's) are saved for the pf comparator's resting margin before the pulse.
.options num_threads=1 method=gear reltol=1e-4
.csparam vdd_c={vdd}
vdd vdd 0 {vdd}
* bench-side supply of the trk source's buffer (not the IP's current)
vddb vddb 0 {vdd}
xbias vdd 0 b_csa b_shp b_blh b_disc b_pkd b_pkbuf b_tacbuf b_tac bias
xl_csa b_csa b_csa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_shp b_shp b_shp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_blh b_blh b_blh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_disc b_disc b_disc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_tacbuf b_tacbuf b_tacbuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_tac b_tac b_tac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the shaped pulse: amplitude from vamp (set by alter), 0.70 V baseline
.func fcr(x) {1 - exp(-4 * x) * (1 + 4 * x + 8 * x * x + 32 / 3 * pwr(x, 3) + 32 / 3 * pwr(x, 4))}
vamp amp 0 dc 0.012
bsig sig 0 v = 0.70 + v(amp) / 0.37508 * (fcr(max(time - 0.3e-6, 0) / 1e-6) - fcr(max(time - 0.8e-6, 0) / 1e-6))
Ro sig vsh 5k
Co vsh 0 4p
Cw_vsh vsh 0 60f
* the same RC unloaded: the pulse the peak detector is given, free of its own kicks back into
* vsh through the 5 kOhm (arming, pf and hld edges), the reference for the held value and the peak
Rref sig ref 5k
Cref ref 0 4.06p

vtrk trk_s 0 pulse(0 0 1 1e-9 1e-9 1 2)
xbtrk trk_s 0 0 vddb vddb trk sky130_fd_sc_hd__buf_2
xbhld trk pf 0 0 vdd vdd hld sky130_fd_sc_hd__nor2b_1
xpkd vsh trk hld vh pf b_pkd vdd 0 pkd
Cw_vh vh 0 10f
xpkb vh pk_out b_pkbuf vdd 0 outbuf
Rbus pk_out bus 5k
Cbus bus 0 2p
.save v(ref) v(vsh) v(vh) v(pf) v(trk) v(xpkd.x) v(xpkd.vpf)

.control
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
let vd = vdd_c
* arming times: when the pulse reaches 6 mV, + 50 ns, for 2, 5, 20 and 100 fC
compose tarm values 1.111e-6 0.906e-6 0.726e-6 0.602e-6
let k = 0
foreach q 2 5 20 100
  let a = $q * 6e-3
  alter vamp dc = $&a
  let ta = tarm[k]
  alter @vtrk[pulse] = [ $&vd 0 $&ta 1e-9 1e-9 10e-6 20e-6 ]
  tran 2n 3.8u 0 2n
  set fname = pkd_hold_q{$q}.txt
  wrdata $fname v(ref) v(vsh) v(vh) v(pf) v(trk) v(xpkd.x) v(xpkd.vpf)
  destroy all
  let k = k + 1
end
.endc
.end
