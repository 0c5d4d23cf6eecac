Kazan-Anode shape bench: charge amplifier, shaper and baseline holder
* Fast 10 fC charge at 1 us, both speeds, every TAU code (16 transients), 1 nA leakage;
* measure/shape.py picks the code whose 1 us peaking time lies nearest 1000 ns and gives both
* peaking times at it (TP keeps the code), and G at every speed and code (DR-2).
* Operating points at 0 and 1 nA give |vsh - VBLR| (DR-1) at the calibrated code 3 settings.
.options num_threads=1
.include frontend_fixture.spice
.param q=10f fast=1 ileak=1n tq=1u tp=1 tau2=0 tau1=1 tau0=1
.save v(vsh) i(vqm) v(vblr)
.control
set wr_singlescale
set wr_vecnames
foreach il 0 1
  let ilv = $il * 1e-9
  alterparam ileak = $&ilv
  reset
  op
  let err = abs(v(vsh) - v(vblr)) * 1e3
  echo "vbl_err_{$il}na_mv = $&err"
  destroy all
end
alterparam ileak = 1e-9
foreach tpv 1 0
  foreach cv 0 1 2 3 4 5 6 7
    let c = $cv
    let b2 = floor(c/4)
    let b1 = floor(c/2) - 2*floor(c/4)
    let b0 = c - 2*floor(c/2)
    alterparam tau2 = $&b2
    alterparam tau1 = $&b1
    alterparam tau0 = $&b0
    alterparam tp = $tpv
    reset
    tran 2n 4u 0 2n
    let vsh = v(vsh)
    let iq = i(vqm)
    set fname = shape_tp{$tpv}_c{$cv}_q10.txt
    wrdata $fname vsh iq
    destroy all
  end
end
.endc
.end
