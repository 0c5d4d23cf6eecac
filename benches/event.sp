Kazan-Anode main job: the whole channel at one corner on one 50 fC event at 1 us
* After the TAU calibration, one 50 fC charge at 3 us with 1 nA leakage, as a fast pulse and as a
* 500 ns ramp, each read twice with STOP at 5.5 us (records ev_<shape>_1) and 6.5 us
* (ev_<shape>_2); the TAC slope comes from the two. measure/event_demo.py prints the held
* amplitude on PK_OUT and the event time from TAC_OUT for each shape.
.options num_threads=1 method=gear reltol=1e-4 klu
.include ../cells/kazan_anode.spice
.include ../build/rtl/sequencer.spice
.include channel_fixture.spice
.control
set vsh_node = xdut.vsh
.endc
.include tau_calibration.spice
.save v(xdut.vsh) v(xdut.trk) v(xdut.pf) v(pk) v(tac) v(stop) i(vqm)
.control
set wr_singlescale
set wr_vecnames
let vd = vdd_c
alter @vrst[pwl] = [ 0 $&vd 1e-6 $&vd 1.001e-6 0 ]
foreach fv 1 0
  let a_f = 50e-15 * $fv / 1e-9
  let a_r = 50e-15 * (1 - $fv) / 500e-9
  alter @ifast[pulse] = [ 0 $&a_f 3e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
  alter @iramp[pulse] = [ 0 $&a_r 3e-6 1e-9 1e-9 499e-9 1 ]
  if $fv = 1
    set shape = fast
  else
    set shape = ramp
  end
foreach run 1 2
  let ts = 4.5e-6 + $run * 1e-6
  let ts2 = ts + 1e-9
  let te = ts + 200e-9
  let te2 = te + 1e-9
  alter @vstop[pwl] = [ 0 0 $&ts 0 $&ts2 $&vd $&te $&vd $&te2 0 ]
  tran 2n 6.9u 0 2n
  let vsh = v(xdut.vsh)
  let trk = v(xdut.trk)
  let pf = v(xdut.pf)
  let pk = v(pk)
  let tac = v(tac)
  let stop = v(stop)
  let iq = i(vqm)
  set fname = ev_{$shape}_{$run}.txt
  wrdata $fname vsh trk pf pk tac stop iq
  destroy all
end
end
.endc
.end
