Kazan-Anode INL bench: held amplitude over 2 to 100 fC at 1 us, fast pulse and 500 ns ramp
* 8 charges x 2 shapes, each in its own transient from its own operating point (DR-8), 1 nA
* leakage, TAU code from the calibration. RST high at the operating point and until 0.1 us,
* charge 0.5 us after RST falls (0.6 us), STOP at 4.1 us. measure/inl.py reads PK_OUT on the
* readout bus 2 us after pf, fits the line, and gives vcsa's largest excursion.
.options num_threads=1 method=gear reltol=1e-4 klu
.include ../cells/kazan_anode.spice
.include ../build/rtl/sequencer.spice
.include channel_fixture.spice
.control
set vsh_node = xdut.vsh
.endc
.include tau_calibration.spice
.save v(xdut.vsh) v(xdut.vcsa) v(xdut.trk) v(xdut.pf) v(pk) v(stop) i(vqm)
.control
set wr_singlescale
set wr_vecnames
let vd = vdd_c
alter @vrst[pwl] = [ 0 $&vd 0.1e-6 $&vd 0.101e-6 0 ]
alter @vstop[pwl] = [ 0 0 4.1e-6 0 4.101e-6 $&vd ]
foreach fv 1 0
  foreach qv 002 005 010 020 035 050 075 100
    let a_f = $qv * 1e-15 * $fv / 1e-9
    let a_r = $qv * 1e-15 * (1 - $fv) / 500e-9
    alter @ifast[pulse] = [ 0 $&a_f 0.6e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
    alter @iramp[pulse] = [ 0 $&a_r 0.6e-6 1e-9 1e-9 499e-9 1 ]
    tran 2n 4.2u 0 2n
    let vsh = v(xdut.vsh)
    let vcsa = v(xdut.vcsa)
    let trk = v(xdut.trk)
    let pf = v(xdut.pf)
    let pk = v(pk)
    let stop = v(stop)
    let iq = i(vqm)
    if $fv = 1
      set fname = inl_fast_q{$qv}.txt
    else
      set fname = inl_ramp_q{$qv}.txt
    end
    wrdata $fname vsh vcsa trk pf pk stop iq
    destroy all
  end
end
.endc
.end
