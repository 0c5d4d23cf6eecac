Kazan-Anode sequence bench: the channel across RST, after a held peak and a full TAC ramp
* 1 us setting, 1 nA leakage, TAU code 3, VTH 1 fC above VBLR, each run its own transient.
* rearm_d1..d3 (a held old peak after a short RST): 100 fC fast at 1.1 us, STOP at 3.5 us,
*   RST for 0.3 us from 5.0 us, then 5 fC fast 1, 2 or 3 us after RST falls; the run ends
*   2.2 us after that charge. The channel must not be left armed without FLAG.
* reset_20n, reset_2u (the TAC's reset must not kick VBLR): 20 fC fast at 1.1 us, STOP 3.4 us
*   after the charge (a full ramp), then RST for 20 ns or 2 us from 5.0 us; the run ends
*   2.5 us after RST falls. VBLR must move under 0.1 mV, and no disc edge or FLAG may follow.
* dr1 (a small event after a large one at 1 nA): 100 fC fast at 1.1 us, STOP at 3.5 us, RST for
*   0.3 us from 5.0 us, then 2 fC fast at 6.3 us (1 us after RST falls); the run ends at 8.5 us.
*   The 2 fC event must be found (FLAG rises).
* dr3 (RST released during a pulse, then a second, larger event before RST): RST held until
*   2.1 us, the peak of a 100 fC fast charge at 1.1 us; 20 fC fast at 4.3 us; 100 fC as a 500 ns
*   ramp at 6.0 us; RST again at 8.6 us; the run ends at 8.7 us. The released pulse must not be
*   flagged, the 20 fC event must be found, and PK_OUT must keep its amplitude through the second
*   event (hld keeps Mh off).
* measure/sequences.py judges the records.
.options num_threads=1 method=gear reltol=1e-4 klu
.include ../cells/kazan_anode.spice
.include ../build/rtl/sequencer.spice
.include channel_fixture.spice
.save v(xdut.vsh) v(xdut.trk) v(xdut.pf) v(xdut.disc) v(flag) v(vblr) v(rst) v(pk) i(vqm)
.control
set wr_singlescale
set wr_vecnames
let vd = vdd_c
alter vtau1 = $&vd
alter vtau0 = $&vd
foreach d 1 2 3
  let t2 = 5.3e-6 + $d * 1e-6
  let tend = t2 + 2.2e-6
  alter @vrst[pwl] = [ 0 $&vd 0.1e-6 $&vd 0.101e-6 0 5.0e-6 0 5.001e-6 $&vd 5.3e-6 $&vd 5.301e-6 0 ]
  alter @vstop[pwl] = [ 0 0 3.5e-6 0 3.501e-6 $&vd 3.7e-6 $&vd 3.701e-6 0 ]
  alter @ifast[pulse] = [ 0 100e-6 1.1e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
  alter @ifast2[pulse] = [ 0 5e-6 $&t2 0.1e-9 0.1e-9 0.9e-9 1 ]
  tran 2n $&tend 0 2n
  let vsh = v(xdut.vsh)
  let trk = v(xdut.trk)
  let pf = v(xdut.pf)
  let disc = v(xdut.disc)
  let flag = v(flag)
  let vblr = v(vblr)
  let rst = v(rst)
  let pk = v(pk)
  let iq = i(vqm)
  set fname = seq_rearm_d{$d}.txt
  wrdata $fname vsh trk pf disc flag vblr rst pk iq
  destroy all
end
alter @ifast2[pulse] = [ 0 0 1e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
alter @ifast[pulse] = [ 0 20e-6 1.1e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
alter @vstop[pwl] = [ 0 0 4.5e-6 0 4.501e-6 $&vd 4.7e-6 $&vd 4.701e-6 0 ]
foreach w 20 2000
  let tf = 5.0e-6 + $w * 1e-9
  let tf2 = tf + 1e-9
  let tend = tf + 2.5e-6
  alter @vrst[pwl] = [ 0 $&vd 0.1e-6 $&vd 0.101e-6 0 5.0e-6 0 5.001e-6 $&vd $&tf $&vd $&tf2 0 ]
  tran 2n $&tend 0 2n
  let vsh = v(xdut.vsh)
  let trk = v(xdut.trk)
  let pf = v(xdut.pf)
  let disc = v(xdut.disc)
  let flag = v(flag)
  let vblr = v(vblr)
  let rst = v(rst)
  let pk = v(pk)
  let iq = i(vqm)
  set fname = seq_reset_w{$w}.txt
  wrdata $fname vsh trk pf disc flag vblr rst pk iq
  destroy all
end
* dr1: 2 fC 1 us after a 0.3 us RST that follows a held 100 fC peak
alter @iramp[pulse] = [ 0 0 1e-6 1e-9 1e-9 499e-9 1 ]
alter @vrst[pwl] = [ 0 $&vd 0.1e-6 $&vd 0.101e-6 0 5.0e-6 0 5.001e-6 $&vd 5.3e-6 $&vd 5.301e-6 0 ]
alter @vstop[pwl] = [ 0 0 3.5e-6 0 3.501e-6 $&vd 3.7e-6 $&vd 3.701e-6 0 ]
alter @ifast[pulse] = [ 0 100e-6 1.1e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
alter @ifast2[pulse] = [ 0 2e-6 6.3e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
tran 2n 8.5u 0 2n
let vsh = v(xdut.vsh)
let trk = v(xdut.trk)
let pf = v(xdut.pf)
let disc = v(xdut.disc)
let flag = v(flag)
let vblr = v(vblr)
let rst = v(rst)
let pk = v(pk)
let iq = i(vqm)
wrdata seq_dr1.txt vsh trk pf disc flag vblr rst pk iq
destroy all
* dr3: RST released at the peak of a 100 fC pulse, then 20 fC, then 100 fC (ramp) before RST
alter @vrst[pwl] = [ 0 $&vd 2.1e-6 $&vd 2.101e-6 0 8.6e-6 0 8.601e-6 $&vd ]
alter @vstop[pwl] = [ 0 0 1 0 ]
alter @ifast[pulse] = [ 0 100e-6 1.1e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
alter @ifast2[pulse] = [ 0 20e-6 4.3e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
alter @iramp[pulse] = [ 0 0.2e-6 6.0e-6 1e-9 1e-9 499e-9 1 ]
tran 2n 8.7u 0 2n
let vsh = v(xdut.vsh)
let trk = v(xdut.trk)
let pf = v(xdut.pf)
let disc = v(xdut.disc)
let flag = v(flag)
let vblr = v(vblr)
let rst = v(rst)
let pk = v(pk)
let iq = i(vqm)
wrdata seq_dr3.txt vsh trk pf disc flag vblr rst pk iq
destroy all
.endc
.end
