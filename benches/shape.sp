Kazan-Anode shape bench: charge amplifier, shaper and baseline holder
* Fast 10 fC charge at 0.1 us, both speeds, every TAU code (16 transients), 1 nA leakage;
* measure/shape.py picks the code whose 1 us peaking time lies nearest 1000 ns and gives both
* peaking times at it (TP keeps the code), and G at every speed and code (DR-2).
* Operating points at 0 and 1 nA, TAU code 3, 1 us, give |vsh - VBLR| (DR-1).
* Ballistic deficit: at the code whose 1 us peaking time lies nearest 1000 ns (picked here as
* measure/shape.py picks it), 100 fC fast and as a 500 ns ramp at both speeds (4 transients);
* measure/shape.py gives 1 - ramp peak / fast peak.
.options num_threads=1 method=gear
.include frontend_fixture.spice
.save v(vsh) i(vqm) v(vblr)
.control
set wr_singlescale
set wr_vecnames
let vd = vdd_c
alter vtau1 = $&vd
alter vtau0 = $&vd
foreach il 0 1
  let ilv = $il * 1e-9
  alter ileak = $&ilv
  op
  let err = abs(v(vsh) - v(vblr)) * 1e3
  echo "vbl_err_{$il}na_mv = $&err"
  destroy all
end
alter ileak = 1e-9
alter @ifast[pulse] = [ 0 10e-6 0.1e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
let tpk10 = 0 * vector(8)
foreach tpv 1 0
  let vtpv = $tpv * vd
  alter vtp = $&vtpv
  foreach cv 0 1 2 3 4 5 6 7
    let c = $cv
    let v2 = vd * floor(c/4)
    let v1 = vd * (floor(c/2) - 2*floor(c/4))
    let v0 = vd * (c - 2*floor(c/2))
    alter vtau2 = $&v2
    alter vtau1 = $&v1
    alter vtau0 = $&v0
    tran 2n 2.4u 0 2n
    let iq = i(vqm)
    set fname = shape_tp{$tpv}_c{$cv}_q10.txt
    wrdata $fname vsh iq
    if $tpv = 1
      let vs = v(vsh)
      let tpk10[c] = vecmax(time * (vs ge vecmax(vs))) - 0.1u
    end
    destroy all
  end
end
let err = abs(tpk10 - 1u)
let code = 0
let k = 1
while k < 8
  if err[k] < err[code]
    let code = k
  end
  let k = k + 1
end
let v2 = vd * floor(code/4)
let v1 = vd * (floor(code/2) - 2*floor(code/4))
let v0 = vd * (code - 2*floor(code/2))
alter vtau2 = $&v2
alter vtau1 = $&v1
alter vtau0 = $&v0
foreach tpv 1 0
  let vtpv = $tpv * vd
  alter vtp = $&vtpv
  alter @iramp[pulse] = [ 0 0 0.1e-6 1e-9 1e-9 499e-9 1 ]
  alter @ifast[pulse] = [ 0 100e-6 0.1e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
  tran 2n 2.4u 0 2n
  let iq = i(vqm)
  set fname = ramp_tp{$tpv}_fast_q100.txt
  wrdata $fname vsh iq
  destroy all
  alter @ifast[pulse] = [ 0 0 0.1e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
  alter @iramp[pulse] = [ 0 200e-9 0.1e-6 1e-9 1e-9 499e-9 1 ]
  tran 2n 2.9u 0 2n
  let iq = i(vqm)
  set fname = ramp_tp{$tpv}_ramp_q100.txt
  wrdata $fname vsh iq
  destroy all
end
echo "deficit_code = $&code"
.endc
.end
