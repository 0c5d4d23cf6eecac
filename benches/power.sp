Kazan-Anode power bench: channel supply current over a 20 us cycle with one 50 fC event
* Both speeds, TAU code 3, 1 nA leakage. RST high until 1 us, 50 fC fast charge at 3 us,
* STOP at 6.5 us, RST again at 7.5 us; the IP's own supply (vdd) is averaged from 1 us to
* 21 us. The input buffers and output loads hang on the bench's vddb and are not counted.
.options num_threads=1 method=gear reltol=1e-4 klu
.include ../cells/kazan_anode.spice
.include ../build/rtl/sequencer.spice
.include channel_fixture.spice
.save i(vdd) v(vdd)
.control
let vd = vdd_c
alter vtau1 = $&vd
alter vtau0 = $&vd
alter @vrst[pwl] = [ 0 $&vd 1e-6 $&vd 1.001e-6 0 7.5e-6 0 7.501e-6 $&vd ]
alter @vstop[pwl] = [ 0 0 6.5e-6 0 6.501e-6 $&vd 6.7e-6 $&vd 6.701e-6 0 ]
alter @ifast[pulse] = [ 0 50e-6 3e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
foreach tpv 0 1
  let vtpv = $tpv * vd
  alter vtp = $&vtpv
  tran 2n 21u 0 2n
  let pw = -v(vdd) * i(vdd)
  meas tran pavg avg pw from=1u to=21u
  let puw = pavg * 1e6
  if $tpv = 1
    echo "p10_uw = $&puw"
  else
    echo "p05_uw = $&puw"
  end
  destroy all
end
.endc
.end
