Kazan-Anode main job: the whole channel at one corner on one 50 fC event at 1 us
* After the TAU calibration, one 50 fC fast charge at 3 us with 1 nA leakage, read twice with
* STOP at 5.5 us and 6.5 us (the TAC slope comes from the two). measure/event_demo.py prints
* the held amplitude on PK_OUT and the event time read from TAC_OUT.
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
.save v(xdut.vsh) v(xdut.trk) v(xdut.pf) v(pk) v(tac) v(stop) i(vqm)
.control
set wr_singlescale
set wr_vecnames
alterparam tq = 3u
alterparam t_rst_off = 1u
alterparam q = 50e-15
foreach run a b
  if "$run" = "a"
    alterparam t_stop = 5.5u
  else
    alterparam t_stop = 6.5u
  end
  reset
  tran 2n 6.9u 0 2n
  let vsh = v(xdut.vsh)
  let trk = v(xdut.trk)
  let pf = v(xdut.pf)
  let pk = v(pk)
  let tac = v(tac)
  let stop = v(stop)
  let iq = i(vqm)
  set fname = ev_{$run}.txt
  wrdata $fname vsh trk pf pk tac stop iq
  destroy all
end
.endc
.end
