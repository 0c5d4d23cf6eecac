Kazan-Anode stability bench: loop gain of each feedback amplifier in .ac
* Each loop is a separate test circuit with its own bias block, driven by its own AC source.
* Unity-feedback loops (peak detector tracking loop, both output buffers): the loop gain is
* taken from the closed-loop response T = v(out)/v(in) as L = T/(1 - T), exact where the input
* and the fed-back output enter the same differential pair. measure/stab.py reads the phase
* margin at each crossover; each loop's figure is the worst of its cases.
*  pkd:    peak mode (trk = hld = 0), Mh's current set by a DC sink on vh: 2 nA, 0.1, 1, 3 and
*          6 uA (DR-10), vin 0.7, 1.0 and 1.3 V; vh loaded by the PK_OUT buffer and the bus.
*  pkbuf:  the PK_OUT buffer into the readout bus (5 kOhm, 2 pF), input 0.65, 1.0, 1.45 V.
*  tacbuf: the TAC_OUT buffer into the readout bus, input 0.65, 1.0, 1.35 V.
.options num_threads=1
vdd vdd 0 {vdd}

* --- pkd tracking loop
xbp vdd 0 n1 n2 n3 n4 b_pkd b_pkbuf n7 n8 bias
vpin pin 0 dc 1.0 ac 1
vtrk trk0 0 0
vhld hld0 0 0
isink vh 0 dc 2e-9
xpkd pin trk0 hld0 vh pf b_pkd vdd 0 pkd
xpkb vh pko b_pkbuf vdd 0 outbuf
Rpkbus pko pkbus 5k
Cpkbus pkbus 0 2p

* --- PK_OUT buffer
xbb vdd 0 m1 m2 m3 m4 m5 b_ob m7 m8 bias
vobin obin 0 dc 1.0 ac 1
xob obin obo b_ob vdd 0 outbuf
Robbus obo obbus 5k
Cobbus obbus 0 2p

* --- TAC_OUT buffer
xbt vdd 0 k1 k2 k3 k4 k5 k6 b_tb k8 bias
vtbin tbin 0 dc 1.0 ac 1
xtb tbin tbo b_tb vdd 0 outbuf
Rtbbus tbo tbbus 5k
Ctbbus tbbus 0 2p

.control
set wr_singlescale
set wr_vecnames
foreach vi 0.7 1.0 1.3
  alter vpin dc = $vi
  foreach ik 2e-9 1e-7 1e-6 3e-6 6e-6
    alter isink dc = $ik
    ac dec 40 1k 10g
    let t = v(vh) / v(pin)
    let lg = t / (1 - t)
    let lm = db(lg)
    let lp = 180 / pi * cph(lg)
    set fname = stab_pkd_v{$vi}_i{$ik}.txt
    wrdata $fname lm lp
    destroy all
  end
end
foreach vi 0.65 1.0 1.45
  alter vobin dc = $vi
  ac dec 40 1k 10g
  let t = v(obo) / v(obin)
  let lg = t / (1 - t)
  let lm = db(lg)
  let lp = 180 / pi * cph(lg)
  set fname = stab_pkbuf_v{$vi}.txt
  wrdata $fname lm lp
  destroy all
end
foreach vi 0.65 1.0 1.35
  alter vtbin dc = $vi
  ac dec 40 1k 10g
  let t = v(tbo) / v(tbin)
  let lg = t / (1 - t)
  let lm = db(lg)
  let lp = 180 / pi * cph(lg)
  set fname = stab_tacbuf_v{$vi}.txt
  wrdata $fname lm lp
  destroy all
end
.endc
.end
