Kazan-Anode power bench: channel supply current over a 20 us cycle with one 50 fC event
* Both speeds. RST high until 2 us before the charge (3 us), STOP at 6.5 us, RST again at
* 7.5 us; the IP's own supply (vdd) is averaged from 1 us to 21 us. Input buffers and output
* loads hang on the bench's vddb and are not counted. 1 nA leakage.
.options num_threads=1
.include ../cells/kazan_anode.spice
.include ../build/rtl/sequencer.spice
.include channel_fixture.spice
.param q=50f fast=1 ileak=1n tq=3u tp=1 tau2=0 tau1=1 tau0=1
.param trim3=1 trim2=0 trim1=0 trim0=0 vth_fc=1
.param t_rst_off=1u t_stop=6.5u t_rst_on=7.5u
.save i(vdd) v(vdd)
.control
foreach tpv 0 1
  alterparam tp = $tpv
  reset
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
