Kazan-Anode walk bench: event time read from the TAC over 5 to 100 fC at 1 us
* 5 charges with a 500 ns ramp (the row) and with a fast pulse (printed apart), each with STOP
* 2.2 us after the charge; two slope runs at 20 fC (ramp) with STOP 2.2 us and 4.6 us after the
* charge, the later about 3.4 us after pf (TAC_OUT's top). 1 nA leakage, 1 ns maximum step,
* TAU code from the calibration; charge 0.5 us after RST falls (RST high until 0.1 us).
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
    tran 1n 3.2u 0 1n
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
foreach run 1 2
  if $run = 1
    alter @vstop[pwl] = [ 0 0 2.8e-6 0 2.801e-6 $&vd ]
    tran 1n 3.2u 0 1n
  else
    alter @vstop[pwl] = [ 0 0 5.2e-6 0 5.201e-6 $&vd ]
    tran 1n 5.6u 0 1n
  end
  let trk = v(xdut.trk)
  let pf = v(xdut.pf)
  let tac = v(tac)
  let stop = v(stop)
  let iq = i(vqm)
  set fname = walk_slope_{$run}.txt
  wrdata $fname trk pf tac stop iq
  destroy all
end
.endc
.end
