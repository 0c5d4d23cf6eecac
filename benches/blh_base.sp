Kazan-Anode baseline holder: vsh's DC baseline against VBLR (mismatch bench)
* The front end as in the channel (benches/frontend_fixture.spice: bias, charge amplifier,
* shaper, baseline holder, 3 pF detector, VBLR through 1 kOhm and 10 pF, static pins through
* kit buffers), TAU code 3. The baseline holder's loop (crossover a few hundred Hz) is settled
* only at DC, so the figure is the operating point: vsh - VBLR in mV with 1 nA and with no
* leakage, at 1 us (TP = 1) and 0.5 us (TP = 0). A positive baseline lowers the threshold
* (VTH is absolute). No transient operating point (optran): an operating point not found fails.
.options num_threads=1
.include frontend_fixture.spice
.control
optran 1 1 1 0 0 0
let vd = vdd_c
alter vtau1 = $&vd
alter vtau0 = $&vd
foreach tpv 1 0
  let vt = $tpv * vd
  alter vtp = $&vt
  foreach il 1 0
    let i = $il * 1e-9
    alter ileak dc = $&i
    op
    let base = (v(vsh) - v(vblr)) * 1e3
    echo "base_tp{$tpv}_{$il}na_mv = $&base"
    destroy all
  end
end
.endc
.end
