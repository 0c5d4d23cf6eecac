Kazan-Anode power by block: the channel waiting for events, each block on its own supply meter
* The same state as the power rows (benches/power.sp): TAU code 3, TRIM code 15, 1 nA leakage,
* RST high until 1 us, then low; each block's supply power averaged from 2.0 to 2.9 us, both
* speeds. The channel top comes from build/power/kazan_anode_metered.spice (scripts/metered_top.py,
* `make build`): cells/kazan_anode.spice with a 0 V meter in front of each block's vdd pin, in
* this bench's copy only. Prints p<S>_<block>_uw and p<S>_sum_uw (S = 05, 10); no row reads them
* (the datasheet's power by block).
* No KLU here: with the ten meters in the supply, KLU ran ten times slower than the default solver.
.options num_threads=1 method=gear reltol=1e-4
.include ../build/power/kazan_anode_metered.spice
.include ../build/rtl/sequencer.spice
.include channel_fixture.spice
.save i(vdd) v(vdd) v(xdut.trk) i(v.xdut.vm_bias) i(v.xdut.vm_csa) i(v.xdut.vm_shp)
+ i(v.xdut.vm_blh) i(v.xdut.vm_disc) i(v.xdut.vm_pkd) i(v.xdut.vm_pkbuf) i(v.xdut.vm_tac)
+ i(v.xdut.vm_tacbuf) i(v.xdut.vm_seq)
.control
let vd = vdd_c
alter vtau1 = $&vd
alter vtau0 = $&vd
alter vtrim2 = $&vd
alter vtrim1 = $&vd
alter vtrim0 = $&vd
alter @vrst[pwl] = [ 0 $&vd 1e-6 $&vd 1.001e-6 0 ]
foreach tpv 0 1
  let vtpv = $tpv * vd
  alter vtp = $&vtpv
  tran 2n 3u 0 2n
  if $tpv = 1
    set sp = p10
  else
    set sp = p05
  end
  meas tran trk_lo min v(xdut.trk) from=2u to=2.9u
  if trk_lo lt vd / 2
    echo "power_blocks: TP=$tpv not tracking from 2.0 to 2.9 us"
  end
  let ptot = -v(vdd) * i(vdd)
  meas tran pall avg ptot from=2u to=2.9u
  let psum = 0
  foreach b bias csa shp blh disc pkd pkbuf tac tacbuf seq
    let pb = v(vdd) * i(v.xdut.vm_{$b})
    meas tran pbavg avg pb from=2u to=2.9u
    let pbu = pbavg * 1e6
    let psum = psum + pbu
    echo "{$sp}_{$b}_uw = $&pbu"
  end
  let pallu = pall * 1e6
  echo "{$sp}_sum_uw = $&psum"
  echo "{$sp}_uw = $&pallu"
  destroy all
end
.endc
.end
