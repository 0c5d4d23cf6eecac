Kazan-Anode walk bench: event time read from the TAC over 5 to 100 fC at 1 us
* 5 charges with a 500 ns ramp (the row) and with a fast pulse (printed apart), and two slope
* runs at 20 fC whose STOPs lie 2 us apart, the later one 3.5 us after pf (TAC_OUT's top).
* 1 nA leakage, 1 ns maximum step, TAU code from the calibration. measure/walk.py turns the
* TAC voltages into event times: t_event = t_STOP - dV_TAC / slope.
.options num_threads=1
.include ../cells/kazan_anode.spice
.include ../build/rtl/sequencer.spice
.include channel_fixture.spice
.control
set vsh_node = xdut.vsh
.endc
.include tau_calibration.spice
.param q=10f fast=1 ileak=1n tq=1u tp=1 tau2=0 tau1=0 tau0=0
.param trim3=1 trim2=0 trim1=0 trim0=0 vth_fc=1
.param t_rst_off=100u t_stop=100u t_rst_on=100u
.save v(xdut.trk) v(xdut.pf) v(tac) v(stop) i(vqm)
.control
set wr_singlescale
set wr_vecnames
alterparam tq = 3u
alterparam t_rst_off = 1u
alterparam t_stop = 6.5u
foreach fv 0 1
  foreach qv 005 010 020 050 100
    let qq = $qv * 1e-15
    alterparam q = $&qq
    alterparam fast = $fv
    reset
    tran 1n 6.9u 0 1n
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
alterparam q = 20e-15
alterparam fast = 0
foreach run a b
  if "$run" = "a"
    alterparam t_stop = 5.5u
  else
    alterparam t_stop = 7.5u
  end
  reset
  tran 1n 7.9u 0 1n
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
