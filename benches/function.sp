Kazan-Anode function bench: 12 events on the whole channel, each in its own transient
* 2, 20 and 100 fC; fast pulse and 500 ns ramp; 1 us (1 nA leakage) and 0.5 us (0 nA).
* Each event: RST high at the operating point and until 0.1 us, charge 0.5 us after RST falls
* (0.6 us), STOP 2.2 us after the charge (2.8 us), RST again at 4.3 us (after PK_OUT's read 2 us
* after pf), end 1.05 us after it (5.35 us). VTH 1 fC above VBLR, trim code 8 (zero). The TAU code is found first, as a user
* calibrates (tau_calibration.spice); TP keeps it.
* Judged by measure/function.py from the records fn_*.txt.
.options num_threads=1 method=gear reltol=1e-4 klu
.include ../cells/kazan_anode.spice
.include ../build/rtl/sequencer.spice
.include channel_fixture.spice
.control
set vsh_node = xdut.vsh
.endc
.include tau_calibration.spice
.save v(xdut.vsh) v(xdut.disc) v(xdut.trk) v(xdut.pf) v(flag) v(valid) v(pk) v(tac) v(rst) v(stop) i(vqm)
.control
set wr_singlescale
set wr_vecnames
let vd = vdd_c
alter @vrst[pwl] = [ 0 $&vd 0.1e-6 $&vd 0.101e-6 0 4.3e-6 0 4.301e-6 $&vd ]
alter @vstop[pwl] = [ 0 0 2.8e-6 0 2.801e-6 $&vd 3.0e-6 $&vd 3.001e-6 0 ]
foreach tpv 1 0
  foreach fv 1 0
    foreach qv 002 020 100
      let a_f = $qv * 1e-15 * $fv / 1e-9
      let a_r = $qv * 1e-15 * (1 - $fv) / 500e-9
      let il = $tpv * 1e-9
      let vtpv = $tpv * vd
      alter @ifast[pulse] = [ 0 $&a_f 0.6e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
      alter @iramp[pulse] = [ 0 $&a_r 0.6e-6 1e-9 1e-9 499e-9 1 ]
      alter ileak = $&il
      alter vtp = $&vtpv
      tran 2n 5.35u 0 2n
      let vsh = v(xdut.vsh)
      let disc = v(xdut.disc)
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
      wrdata $fname vsh disc trk pf flag valid pk tac rst stop iq
      destroy all
    end
  end
end
.endc
.end
