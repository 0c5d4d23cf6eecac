Kazan-Anode power bench: the channel's power while it waits for events, and over a cycle
* Both speeds, TAU code 3, TRIM code 15 (every trim unit on: the code that draws the most),
* 1 nA leakage. RST high until 1 us (the operating point is taken there: sequencer cleared),
* then low: the channel waits for events (peak detector tracking, TAC at rest, no charge).
* p05_uw, p10_uw: the IP's own supply (vdd) power averaged from 2.0 to 2.9 us, the waiting state;
* each is printed only if trk is high and disc, FLAG, hld and tac_run are low over the window.
* p05_cycle_uw, p10_cycle_uw: averaged over 20 us from 1 us to 21 us, two 10 us cycles: a 50 fC
* fast charge at 3 us, STOP at 6.5 us, RST from 7.5 to 8 us; a 50 fC 500 ns ramp at 13 us, STOP
* at 16.5 us, RST again from 17.5 us (printed, no row); p<S>_cycle_events counts the two events
* whose FLAG rose.
* The input buffers and output loads hang on the bench's vddb and are not counted.
.options num_threads=1 method=gear reltol=1e-4 klu
.include ../cells/kazan_anode.spice
.include ../build/rtl/sequencer.spice
.include channel_fixture.spice
.save i(vdd) v(vdd) v(xdut.trk) v(xdut.disc) v(flag) v(xdut.hld) v(xdut.tac_run)
.control
let vd = vdd_c
let vhalf = vd / 2
alter vtau1 = $&vd
alter vtau0 = $&vd
alter vtrim2 = $&vd
alter vtrim1 = $&vd
alter vtrim0 = $&vd
alter @vrst[pwl] = [ 0 $&vd 1e-6 $&vd 1.001e-6 0 7.5e-6 0 7.501e-6 $&vd 8e-6 $&vd 8.001e-6 0 17.5e-6 0 17.501e-6 $&vd ]
alter @vstop[pwl] = [ 0 0 6.5e-6 0 6.501e-6 $&vd 6.7e-6 $&vd 6.701e-6 0 16.5e-6 0 16.501e-6 $&vd 16.7e-6 $&vd 16.701e-6 0 ]
alter @ifast[pulse] = [ 0 50e-6 3e-6 0.1e-9 0.1e-9 0.9e-9 1 ]
alter @iramp[pulse] = [ 0 1e-7 13e-6 1e-9 1e-9 499e-9 1 ]
foreach tpv 0 1
  let vtpv = $tpv * vd
  alter vtp = $&vtpv
  tran 2n 21u 0 2n
  let pw = -v(vdd) * i(vdd)
  meas tran pwait avg pw from=2u to=2.9u
  meas tran pcyc avg pw from=1u to=21u
  meas tran trk_lo min v(xdut.trk) from=2u to=2.9u
  meas tran disc_hi max v(xdut.disc) from=2u to=2.9u
  meas tran flag_hi max v(flag) from=2u to=2.9u
  meas tran hld_hi max v(xdut.hld) from=2u to=2.9u
  meas tran run_hi max v(xdut.tac_run) from=2u to=2.9u
  meas tran flag_a max v(flag) from=3u to=7.5u
  meas tran flag_b max v(flag) from=13u to=17.5u
  let pwu = pwait * 1e6
  let pcu = pcyc * 1e6
  let waiting = (trk_lo gt vhalf) and (disc_hi lt vhalf) and (flag_hi lt vhalf) and (hld_hi lt vhalf) and (run_hi lt vhalf)
  if $tpv = 1
    if waiting
      echo "p10_uw = $&pwu"
    else
      echo "power: TP=1 not waiting for events from 2.0 to 2.9 us (trk, disc, FLAG, hld or tac_run)"
    end
    echo "p10_cycle_uw = $&pcu"
    let nf = (flag_a gt vhalf) + (flag_b gt vhalf)
    echo "p10_cycle_events = $&nf"
  else
    if waiting
      echo "p05_uw = $&pwu"
    else
      echo "power: TP=0 not waiting for events from 2.0 to 2.9 us (trk, disc, FLAG, hld or tac_run)"
    end
    echo "p05_cycle_uw = $&pcu"
    let nf = (flag_a gt vhalf) + (flag_b gt vhalf)
    echo "p05_cycle_events = $&nf"
  end
  destroy all
end
.endc
.end
