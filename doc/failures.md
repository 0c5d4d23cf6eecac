# Design failures

Each failure met while designing, with its cause and its fix (or "open" with what it needs).
Figures are from the block benches run while designing at the corner named, unless a sign-off
bench is named.

## Charge amplifier, shaper, baseline holder

- **Mf's gate above VDD.** With M1's source at VDD and the input at the plan's 1.2 V, an NMOS Mf
  needs its gate near 1.8 to 1.95 V. Fix: regular-Vt PMOS M1 puts the input at 0.83 V (0.62 V at
  ss_cold, 1.06 V at ff_hot); the lvt Mf stack's gate sits at 1.43 V. vcsa has about 0.7 V of
  room above its DC level.
- **Mf reference current 70 nA instead of 10 nA.** A 1:10 PMOS mirror at tens of nA followed Vds,
  not W. Fix: longer output device (L 16) and a 50 nA diode; Mf saturates near 2.2 nA.
- **pfet_01v8 W 0.42 L 20 does not simulate at ss** (BSIM4 "Pclm is not positive": a bin edge).
  Fix: W 0.8 L 8 in the BLH tail, L at most 16 elsewhere.
- **Level step through the BLH too noisy.** Carrying the section 1 to section 2 level step as a
  transistor current puts its 2qI into a summing node (hundreds of e). Fix: no DC path from
  section 1's level into a low-ohmic node; the BLH drives its summing node through 4 MOhm.
- **First cut ENC about 3700 e.** A resistor on section 1's summing node (4kT/R referred by N²)
  and the bias diode's noise mirrored 55 times into the fold sink. Fix: A1 a charge amplifier
  with 6 MOhm, the CR moved to A2, RC filters on the csa's bias gates.
- **Gain moved 20% over TAU codes.** TAU switched series resistor segments (switch resistance in
  the gain ratio) and 4 fF capacitors next to switch junctions. Fix: TAU trims only the real
  pole's resistor and the complex pairs' capacitors, switched at a summing node or bottom plate.
- **Two-stage amplifiers with 11 degrees of margin.** Long-L output devices put the second pole
  below the unity-gain frequency. Fix: L 0.5 output stages, Cc 0.35 pF with 50 kOhm in series.
- **Amplifier delays (50 to 150 ns each) make the 0.5 us setting peak late and low.** Partial
  fix: the higher-Q pair first with Q 0.75, the CR after it, TP = 0 scales the time constants by
  0.29 and raises A2's gain by 1.21 (calibrated at tt). Open at the root: G spreads -13%/+11% over
  TAU codes at 0.5 us, undershoot about 20%.
- **BLH held vsh 0.4 to 0.6 mV off VBLR** (second stage's systematic offset). Fix: longer pair
  and mirror, second stage at the mirror's density: within 0.17 mV at tt, ss_cold and ff_hot.
- **Leakage shot-noise source silent.** A resistor whose value is an expression of `temper`
  becomes a B-source in ngspice, which has no noise. Fix: a plain resistor at a fixed instance
  temperature, its noise current copied into IN (benches/noise.sp).
- **ENC about 1140 e at tt (open, noise bench).** The shaper's own amplifiers dominate (1 to
  2 uA per input device, 0.25 to 0.45 V swing at the middle nodes for 100 fC).
- **G -10% at ss_cold, +11% at ff_hot (open).** The chain converts charge on MIM capacitors, and
  the kit's capacitor corners are -11% / +11.5%.

## Peak detector and output buffer

- **Gd 37 dB with a plain NMOS pair**: pf 115 ns after the peak. Fix: NMOS cascodes on the pair
  and a cascoded PMOS mirror (55 dB at tt).
- **PMOS cascodes in triode** from a narrow long bias diode. Fix: diode resized (vcp 0.87 V).
- **Loop unstable at 1 uA (-15 degrees)** with a 2x adaptive copy of Mh and 10 kOhm series R.
  Fix: a 1x copy and 3.9 kOhm.
- **Held value 2.9 mV low at 600 mV**: the gate charge of a large vh-side input device moved onto
  Ch as the pair switched. Fix: input pair W 10 L 0.5; amplitude-dependent error 0.7 mV.
- **I_PF 4.8 nA instead of 1 to 2 nA** (long-L Vt and Mh's DIBL). Fix: two L 20 sinks in series
  and an 11x replica: 1.6 to 2.0 nA at tt.
- **Margin 12 degrees at I_PF** from the PF comparator's Miller load on Mh's gate. Fix: a
  diode-loaded comparator input pair.
- **Pair in triode (Gd 139)** after the cascode bias current was halved without resizing its
  diode. Fix: L 2 to 8.
- **Open at the corners** (first cut): at ss_cold the follower leaves Mh's driver too little
  headroom for 100 fC (held 72 mV low); at ff_hot the lvt Mh leaks about 5 nA, above I_PF, so pf
  does not fire from the loop and the held value creeps.
- **Output buffer at 47 degrees and 6 to 7 uA** (L 1 sink's output resistance). Fix: L 2
  mirrors, Rz 80 kOhm, Cc 0.58 pF: 68 to 71 degrees.

## Discriminator, TAC, bias

- **TAC slope 0.092 V/us instead of 0.12**: an lvt PMOS OTA input could not drive the mirror.
  Fix: lvt NMOS input pair and an lvt PMOS mirror.
- **TAC hold droop 35 mV in 5 us**: a run switch's well on a switched node forward-biased its
  drain. Fix: switch wells on vdd; droop under 0.01 mV.
- **TAC reset level stuck at 0.67 V**: body effect on the follower. Fix: well on its source,
  level at 1.15 vr from the TAC's own resistor string.
- **TAC reset rang or crept for 1 to 2 us** (flipped voltage follower, large signal). Fix (first
  cut): small follower devices and a slow level amplifier. Open at the corners: a 20 ns reset
  leaves +108 mV at ss_cold and -70 mV at ff_hot; a full reset takes 0.5 to 1 us there.
- **Discriminator delay 260 ns at 6 mV overdrive**: the first stage's output slewed 0.95 V back
  through a large gate. Fix: a PMOS diode clamp on that node and a small second-stage gate:
  81 ns.
- **Mismatch seed ignored in block benches**: a second `.option seed` is ignored by ngspice.
  Fix: one header per seed (signoff writes one per sample).

## Benches

- **Each channel transient cost 14 s of re-parsing**: `alterparam` with `reset` re-expands every
  kit device. Fix: the decks set their sources with `alter` and never reset (one parse, one
  mismatch draw per run).
- **Alter vectors ignore SI suffixes**: `[0 10n ...]` is read as 10 s. Fix: exponents only.
- **Threshold probes hung**: ngspice in pipe mode block-buffers its output, so an answer could
  sit unread. Fix: each probe writes its answer to a file of its own (renamed when complete).
- **2 fC with a 500 ns ramp at 0.5 us not armed (function bench, tt, first cut)**: the event
  reached 6.6 mV against VTH at 6 mV, a 43% ballistic deficit where an ideal CR-RC4 of the same
  peaking time loses 14%: the 0.5 us setting's pulse is too narrow (time constants scaled by
  0.29). Open with the shaper's 0.5 us setting.
- **Sequencer state flipped in channel transients (inl bench, tt)**: with trapezoidal
  integration at the 2 ns maximum step, trk fell at the disc edge and rose again 3 ns later, or
  followed disc back down: the kit flip-flops' internal nodes rang numerically. Fix: every
  transient deck integrates with Gear (`method=gear`); the same run then arms once and holds.
