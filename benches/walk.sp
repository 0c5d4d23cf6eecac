Kazan-Anode walk bench: event time read from the TAC over 5 to 100 fC at 1 us
* 5 charges with a 500 ns ramp (the row) and with a fast pulse (printed apart), each with STOP
* 2.2 us after the charge; the slope from the 20 fC ramp event and one more run of it with STOP
* 4.6 us after the charge, about 3.4 us after pf (TAC_OUT's top). 1 nA leakage, 2 ns maximum
* step like the other channel benches (signoff sim of walk at tt on commit b0a6490: every event
* time within 0.1 ns of a 1 ns-step run, walk 31.16 against 31.13 ns); TAU code from the
* calibration; charge 0.5 us after RST falls (RST high until 0.1 us).
* measure/walk.py turns the TAC voltages into event times: t_event = t_STOP - dV_TAC / slope.
.options num_threads=1 method=gear reltol=1e-4 klu
.include ../cells/kazan_anode.spice
.include ../build/rtl/sequencer.spice
.include channel_fixture.spice
.control
set vsh_node = xdut.vsh
.endc
.include tau_calibration.spice
.save v(xdut.vsh) v(xdut.trk) v(xdut.pf) v(tac) v(stop) i(vqm)
.control
set wr_singlescale
set wr_vecnames
let vd = vdd_c
alter @vrst[pwl] = [ 0 $&vd 0.1e-6 $&vd 0.101e-6 0 ]
alter @vstop[pwl] = [ 0 0 2.8e-6 0 2.801e-6 $&vd ]
foreach fv 0 1
  foreach qv 005 010 020 050 100
    let a_f = $qv * 1e-15 * $fv / 1e-9
    let a_r = $qv * 1e-15 * (1 - $fv) / 500e-9
    alter @ifast[pulse] = [ 0 $&a_f 0.6e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
    alter @iramp[pulse] = [ 0 $&a_r 0.6e-6 1e-9 1e-9 499e-9 1 ]
    tran 2n 3.2u 0 2n
    let trk = v(xdut.trk)
    let pf = v(xdut.pf)
    let tac = v(tac)
    let stop = v(stop)
    let iq = i(vqm)
    if $fv = 1
      set fname = walk_fast_q{$qv}.txt
    else
      set fname = walk_ramp_q{$qv}.txt
    end
    wrdata $fname trk pf tac stop iq
    destroy all
  end
end
alter @ifast[pulse] = [ 0 0 0.6e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
alter @iramp[pulse] = [ 0 40e-9 0.6e-6 1e-9 1e-9 499e-9 1 ]
alter @vstop[pwl] = [ 0 0 5.2e-6 0 5.201e-6 $&vd ]
tran 2n 5.6u 0 2n
let trk = v(xdut.trk)
let pf = v(xdut.pf)
let tac = v(tac)
let stop = v(stop)
let iq = i(vqm)
wrdata walk_slope_late.txt trk pf tac stop iq
destroy all
.endc
.end
