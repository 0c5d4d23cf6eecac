Kazan-Anode front end: undershoot after 100 fC (pole-zero cancellation, mismatch bench)
* The front end as in the channel (benches/frontend_fixture.spice), 1 us (TP = 1), TAU code 3,
* 1 nA leakage. 100 fC as a fast charge and as a 500 ns ramp, each at 0.3 us in its own
* transient to 5.5 us; vsh's baseline is its value at the start, its peak the record's maximum,
* and the undershoot its lowest value from 1 us after the peak on (the lowest point comes 3.4 to
* 3.7 us after the charge at tt, 2.7 to 4.6 us over the corners at TAU code 3), as a percentage
* of the peak's height above the baseline: positive below the baseline, negative when the tail
* stays above it; tmin_<shape>_us is when. The pole-zero networks' copies of Mf and of the charge
* amplifiers' feedback set it, so it follows their mismatch. 5 ns maximum step (a slow tail,
* no timing is read); no transient operating point (optran).
.options num_threads=1 method=gear
.include frontend_fixture.spice
.save v(vsh)
.control
optran 1 1 1 0 0 0
let vd = vdd_c
alter vtau1 = $&vd
alter vtau0 = $&vd
foreach fv 1 0
  let a_f = 100e-15 * $fv / 1e-9
  let a_r = 100e-15 * (1 - $fv) / 500e-9
  alter @ifast[pulse] = [ 0 $&a_f 0.3e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
  alter @iramp[pulse] = [ 0 $&a_r 0.3e-6 1e-9 1e-9 499e-9 1 ]
  if $fv = 1
    set shape = fast
  else
    set shape = ramp
  end
  tran 5n 5.5u 0 5n
  let vs = v(vsh)
  let base = vs[0]
  let pk = vecmax(vs)
  let tpk = vecmax(time * (vs ge pk))
  let late = time ge (tpk + 1e-6)
  let mn = vecmin(vs * late + 10 * (1 - late))
  let u = (base - mn) / (pk - base) * 100
  let tmn = vecmax(time * ((vs * late + 10 * (1 - late)) le mn)) * 1e6
  echo "tmin_{$shape}_us = $&tmn"
  let amp = (pk - base) * 1e3
  echo "under_{$shape}_pct = $&u"
  echo "peak_{$shape}_mv = $&amp"
  destroy all
end
.endc
.end
