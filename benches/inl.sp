Kazan-Anode INL bench: held amplitude over 2 to 100 fC at 1 us, fast pulse and 500 ns ramp
* 8 charges x 2 shapes, each in its own transient from its own operating point (DR-8), 1 nA
* leakage, TAU code from the calibration. RST high until 2 us before the charge (3 us), STOP at
* 6.5 us. PK_OUT is read on the readout bus 2 us after pf by measure/inl.py, which also gives
* vcsa's largest excursion.
.options num_threads=1
.include ../cells/kazan_anode.spice
.include ../build/rtl/sequencer.spice
.include channel_fixture.spice
.control
set vsh_node = xdut.vsh
.endc
.include tau_calibration.spice
.param q=10f fast=1 ileak=1n tq=1u tp=1 tau2=0 tau1=0 tau0=0
.param trim3=1 trim2=0 trim1=0 trim0=0 vth_fc=1
.param t_rst_off=100u t_stop=100u t_rst_on=100u
.save v(xdut.vsh) v(xdut.vcsa) v(xdut.trk) v(xdut.pf) v(pk) v(stop) i(vqm)
.control
set wr_singlescale
set wr_vecnames
alterparam tq = 3u
alterparam t_rst_off = 1u
alterparam t_stop = 6.5u
foreach fv 1 0
  foreach qv 002 005 010 020 035 050 075 100
    let qq = $qv * 1e-15
    alterparam q = $&qq
    alterparam fast = $fv
    reset
    tran 2n 6.8u 0 2n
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
