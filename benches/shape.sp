Kazan-Anode shape bench: charge amplifier, shaper and baseline holder
* Fast 10 fC charge at 0.1 us, both speeds, every TAU code (16 transients), 1 nA leakage;
* measure/shape.py picks the code whose 1 us peaking time lies nearest 1000 ns and gives both
* peaking times at it (TP keeps the code), and G at every speed and code (DR-2).
* Operating points at 0 and 1 nA, TAU code 3, 1 us, give |vsh - VBLR| (DR-1).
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
    destroy all
  end
end
.endc
.end
