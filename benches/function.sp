Kazan-Anode function bench: 12 events on the whole channel, each in its own transient
* 2, 20 and 100 fC; fast pulse and 500 ns ramp; 1 us (1 nA leakage) and 0.5 us (0 nA).
* Each event: RST high until 2 us before the charge, charge at 3 us, STOP at 6.5 us, RST again
* at 7.5 us, end at 10.5 us. VTH 1 fC above VBLR, trim code 8 (zero). The TAU code is found
* first, as a user calibrates: the code whose 1 us peaking time (10 fC, fast) is nearest 1 us.
* Judged by measure/function.py from the records fn_*.txt.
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
.save v(xdut.vsh) v(xdut.trk) v(xdut.pf) v(flag) v(valid) v(pk) v(tac) v(rst) v(stop) i(vqm)
.control
set wr_singlescale
set wr_vecnames
* --- the 12 events ---
alterparam tq = 3u
alterparam t_rst_off = 1u
alterparam t_stop = 6.5u
alterparam t_rst_on = 7.5u
foreach tpv 1 0
  foreach fv 1 0
    foreach qv 002 020 100
      let qq = $qv * 1e-15
      let il = $tpv * 1e-9
      alterparam q = $&qq
      alterparam fast = $fv
      alterparam tp = $tpv
      alterparam ileak = $&il
      reset
      tran 2n 10.5u 0 2n
      let vsh = v(xdut.vsh)
      let trk = v(xdut.trk)
      let pf = v(xdut.pf)
      let flag = v(flag)
      let valid = v(valid)
      let pk = v(pk)
      let tac = v(tac)
      let rst = v(rst)
      let stop = v(stop)
      let iq = i(vqm)
      set fname = fn_tp{$tpv}_f{$fv}_q{$qv}.txt
      wrdata $fname vsh trk pf flag valid pk tac rst stop iq
      destroy all
    end
  end
end
.endc
.end
