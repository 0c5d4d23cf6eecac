Kazan-Anode peak detector alone, drawn and extracted: held-peak INL over 12 to 600 mV
* The extracted pkd (signoff supplies it) as in the channel: vin from the shaper's output network
* (5 kOhm into 4 pF, cells/shaper.spice's Ro and Co) driven by a shaped pulse on 0.70 V, vh into the
* PK_OUT buffer (cells/outbuf.spice) and the readout bus (5 kOhm, 2 pF), bias from the project's bias
* block (cells/bias.spice), pf into a kit flip-flop.
* Pulses: CR-RC^4 with 1 us peaking (fast charge) and the same shaper's response to a 500 ns charge
* ramp (peak 1.27 us after the start), as PWL of unit height scaled by af or ar; 20 ns steps within
* 0.4 us of the peak. Heights: 12, 30, 60, 150, 300, 450, 600 mV fast (30 mV is 5 fC, for the
* review DR-5's t_pf - t_peak at 5 and 100 fC) and the same without 30 mV for the ramp.
* Sequencing as in the channel: trk falls (armed) when vin has risen 6 mV (the discriminator's 1 fC
* threshold); its time for each shape and height is known from the pulse and the 20 ns network and
* set by tarm. trk and the hold flip-flop's reset come from sources with 1 ns edges through kit
* buffers (as the channel's RST); hld is the kit flip-flop sky130_fd_sc_hd__dfrtp_1 clocked by pf with
* D high, held in reset until arming: it rises at the first pf after arming, as the channel's found.
* One transient per pulse (5.2 us, 2 ns step, Gear); measure/pkd_inl.py reads vh 2 us after pf
* and pf's delay after the input's peak (on vref, the unloaded copy of vin).
.options num_threads=1 method=gear reltol=1e-4
.include ../cells/bias.spice
.include ../cells/outbuf.spice
.csparam vdd_c={vdd}
.param t0=1.5u af=0 ar=0 tarm=3u
vdd vdd 0 {vdd}

* the shaped pulse: baseline, fast-charge shape and ramp shape in series, then the shaper's network
vb vs0 0 0.70
vf vs1 vs0 pwl(
+ 0 0 {t0} 0 {t0+100n} {af*0.00366} {t0+200n} {af*0.03925} {t0+300n} {af*0.13320}
+ {t0+400n} {af*0.28219} {t0+500n} {af*0.46182} {t0+600n} {af*0.64191} {t0+620n} {af*0.67561}
+ {t0+640n} {af*0.70812} {t0+660n} {af*0.73929} {t0+680n} {af*0.76901} {t0+700n} {af*0.79716}
+ {t0+720n} {af*0.82364} {t0+740n} {af*0.84839} {t0+760n} {af*0.87132} {t0+780n} {af*0.89240}
+ {t0+800n} {af*0.91158} {t0+820n} {af*0.92885} {t0+840n} {af*0.94420} {t0+860n} {af*0.95763}
+ {t0+880n} {af*0.96915} {t0+900n} {af*0.97879} {t0+920n} {af*0.98656} {t0+940n} {af*0.99253}
+ {t0+960n} {af*0.99672} {t0+980n} {af*0.99919} {t0+1000n} {af*1.00000} {t0+1020n} {af*0.99921}
+ {t0+1040n} {af*0.99689} {t0+1060n} {af*0.99310} {t0+1080n} {af*0.98792} {t0+1100n} {af*0.98142}
+ {t0+1120n} {af*0.97367} {t0+1140n} {af*0.96475} {t0+1160n} {af*0.95474} {t0+1180n} {af*0.94370}
+ {t0+1200n} {af*0.93173} {t0+1220n} {af*0.91888} {t0+1240n} {af*0.90524} {t0+1260n} {af*0.89087}
+ {t0+1280n} {af*0.87585} {t0+1300n} {af*0.86024} {t0+1320n} {af*0.84411} {t0+1340n} {af*0.82752}
+ {t0+1360n} {af*0.81053} {t0+1380n} {af*0.79321} {t0+1400n} {af*0.77561} {t0+1500n} {af*0.68513}
+ {t0+1600n} {af*0.59453} {t0+1700n} {af*0.50789} {t0+1800n} {af*0.42791} {t0+1900n} {af*0.35609}
+ {t0+2000n} {af*0.29305} {t0+2100n} {af*0.23877} {t0+2200n} {af*0.19279} {t0+2300n} {af*0.15438}
+ {t0+2400n} {af*0.12269} {t0+2500n} {af*0.09683} {t0+2600n} {af*0.07593} {t0+2700n} {af*0.05919}
+ {t0+2800n} {af*0.04589} {t0+2900n} {af*0.03540} {t0+3000n} {af*0.02717} {t0+3100n} {af*0.02077}
+ {t0+3200n} {af*0.01581} {t0+3300n} {af*0.01198} {t0+3400n} {af*0.00905}
+ )
vr vs vs1 pwl(
+ 0 0 {t0} 0 {t0+100n} {ar*0.00017} {t0+200n} {ar*0.00379} {t0+300n} {ar*0.02074}
+ {t0+400n} {ar*0.06335} {t0+500n} {ar*0.14075} {t0+600n} {ar*0.25600} {t0+700n} {ar*0.40308}
+ {t0+800n} {ar*0.56505} {t0+870n} {ar*0.67564} {t0+890n} {ar*0.70563} {t0+910n} {ar*0.73463}
+ {t0+930n} {ar*0.76252} {t0+950n} {ar*0.78917} {t0+970n} {ar*0.81449} {t0+990n} {ar*0.83838}
+ {t0+1010n} {ar*0.86077} {t0+1030n} {ar*0.88158} {t0+1050n} {ar*0.90077} {t0+1070n} {ar*0.91829}
+ {t0+1090n} {ar*0.93411} {t0+1110n} {ar*0.94821} {t0+1130n} {ar*0.96059} {t0+1150n} {ar*0.97123}
+ {t0+1170n} {ar*0.98017} {t0+1190n} {ar*0.98740} {t0+1210n} {ar*0.99297} {t0+1230n} {ar*0.99690}
+ {t0+1250n} {ar*0.99922} {t0+1270n} {ar*1.00000} {t0+1290n} {ar*0.99927} {t0+1310n} {ar*0.99710}
+ {t0+1330n} {ar*0.99353} {t0+1350n} {ar*0.98864} {t0+1370n} {ar*0.98248} {t0+1390n} {ar*0.97511}
+ {t0+1410n} {ar*0.96662} {t0+1430n} {ar*0.95706} {t0+1450n} {ar*0.94650} {t0+1470n} {ar*0.93502}
+ {t0+1490n} {ar*0.92267} {t0+1510n} {ar*0.90953} {t0+1530n} {ar*0.89567} {t0+1550n} {ar*0.88114}
+ {t0+1570n} {ar*0.86602} {t0+1590n} {ar*0.85036} {t0+1610n} {ar*0.83423} {t0+1630n} {ar*0.81768}
+ {t0+1650n} {ar*0.80077} {t0+1670n} {ar*0.78356} {t0+1770n} {ar*0.69469} {t0+1870n} {ar*0.60502}
+ {t0+1970n} {ar*0.51869} {t0+2070n} {ar*0.43851} {t0+2170n} {ar*0.36611} {t0+2270n} {ar*0.30225}
+ {t0+2370n} {ar*0.24700} {t0+2470n} {ar*0.19999} {t0+2570n} {ar*0.16058} {t0+2670n} {ar*0.12794}
+ {t0+2770n} {ar*0.10121} {t0+2870n} {ar*0.07955} {t0+2970n} {ar*0.06214} {t0+3070n} {ar*0.04828}
+ {t0+3170n} {ar*0.03731} {t0+3270n} {ar*0.02869} {t0+3370n} {ar*0.02197} {t0+3470n} {ar*0.01675}
+ {t0+3570n} {ar*0.01272} {t0+3670n} {ar*0.00962}
+ )
Ro vs vin 5k
Co vin 0 4p
* the same network unloaded: the input's true peak, free of the kicks that the block's arming, pf
* and hld edges send back into vin through Ro (a small pulse's pf can come within the kick's reach)
Rref vs vref 5k
Cref vref 0 4p

* trk and the hold flip-flop's reset: 1 ns edges at tarm, through kit buffers
vtrk trk_s 0 pwl(0 {vdd} {tarm} {vdd} {tarm+1n} 0)
varm arm_s 0 pwl(0 0 {tarm} 0 {tarm+1n} {vdd})
xbtrk trk_s 0 0 vdd vdd trk sky130_fd_sc_hd__buf_2
xbarm arm_s 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
xfound pf hi rstb 0 0 vdd vdd hld sky130_fd_sc_hd__dfrtp_1

xbias vdd 0 nc1 nc2 nc3 nc4 b_pkd b_pkbuf nc7 nc8 bias
xdut vin trk hld vh pf b_pkd vdd 0 pkd
xbuf vh pk_out b_pkbuf vdd 0 outbuf
Rbus pk_out bus 5k
Cbus bus 0 2p

.save v(vs) v(vin) v(vref) v(vh) v(pf) v(trk) v(hld)
.control
set wr_singlescale
set wr_vecnames
* heights (V), and for each the arming delay after the pulse start: vin 6 mV above baseline
setplot const
compose hts_fast values 0.012 0.03 0.06 0.15 0.3 0.45 0.6
compose arm_fast values 541e-9 365e-9 284e-9 214e-9 165e-9 145e-9 134e-9
compose hts values 0.012 0.06 0.15 0.3 0.45 0.6
compose arm_ramp values 779e-9 467e-9 364e-9 311e-9 275e-9 255e-9
foreach k 0 1 2 3 4 5 6
  let h = const.hts_fast[$k]
    let ta = 1.5e-6 + const.arm_fast[$k]
    alterparam af = $&h
    alterparam ar = 0
    alterparam tarm = $&ta
    reset
    tran 2n 5.2u 0 2n
    let vs = v(vs)
    let vin = v(vin)
    let vref = v(vref)
    let vh = v(vh)
    let pf = v(pf)
    let trk = v(trk)
    let hld = v(hld)
    wrdata pkd_fast_{$k}.txt vs vin vref vh pf trk hld
    destroy all
  end
foreach k 0 1 2 3 4 5
  let h = const.hts[$k]
    let ta = 1.5e-6 + const.arm_ramp[$k]
    alterparam af = 0
    alterparam ar = $&h
    alterparam tarm = $&ta
    reset
    tran 2n 5.2u 0 2n
    let vs = v(vs)
    let vin = v(vin)
    let vref = v(vref)
    let vh = v(vh)
    let pf = v(pf)
    let trk = v(trk)
    let hld = v(hld)
    wrdata pkd_ramp_{$k}.txt vs vin vref vh pf trk hld
    destroy all
  end
.endc
.end
