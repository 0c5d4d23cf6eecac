# Kazan-Anode anode readout channel: datasheet

SKY130, 1.8 V. One channel of a pixelated CdZnTe gamma-ray spectrometer's anode readout: charge
amplifier, shaper with two peaking times, baseline holder, discriminator with threshold trim,
peak detector with peak-found timing, current-ramp time-to-amplitude converter (TAC), two output
buffers, bias, and an event sequencer of kit standard cells. Transistor-level IP; the peak
detector with its hold capacitor is drawn, and every channel figure below is simulated with it
extracted.

Unless a line says otherwise, every figure comes from the whole CI run named in section 4
(`.ci/run` on a clean clone, which runs `signoff run` on both configurations in `signoff/`), and
each says where it comes from: the transistors (schematic blocks with junction areas and
estimated wire loads, the peak detector extracted from its layout), the extracted peak detector
alone, or the real-number model.

## 1. Function

A charge Q on the input gives a shaped pulse vsh of about 6 mV/fC on a 0.70 V baseline (VBLR),
peaking 0.5 or 1 us after the charge (TP). When vsh crosses VTH the discriminator fires and the
sequencer arms the peak detector, which holds vsh's top on a 2 pF capacitor. When the current
into that capacitor collapses at the top, the peak-found output pf rises: the sequencer sets
FLAG, holds the peak (PK_OUT) and starts the TAC. The chip's common STOP stops the TAC, so
TAC_OUT reads the time from the peak to STOP, and VALID rises. RST clears the channel for the
next event. The event time marks the peak, not a threshold crossing, so it does not move with
amplitude except through the peak detector's own delay (section 8).

## 2. Pins

The channel's pins, as in `cells/kazan_anode.spice`:

| Pin | Dir | Level | Function |
|---|---|---|---|
| IN | in | about 0.83 V | pixel anode, 3 pF with up to 1 nA leakage; electrons give a positive pulse |
| VBLR | in | 0.70 V | baseline reference (bench: 1 kOhm, 10 pF) |
| VTH | in | VBLR + threshold | absolute threshold (bench: 10 kOhm, 10 pF); 6 mV is about 1 fC |
| TP | in | logic | 0: 0.5 us, 1: 1 us peaking time |
| TAU[2:0] | in | logic | time-constant trim, set by a test-pulse calibration (section 6) |
| TRIM[3:0] | in | logic | threshold trim, code 8 zero, 0.3 fC a step (section 7) |
| RST | in | logic | clear, active high, at least 0.3 us |
| STOP | in | logic | stops the TAC, at most 3.5 us after pf |
| PK_OUT | out | 0.70 to 1.30 V | held amplitude, into a readout bus of 5 kOhm and 2 pF |
| TAC_OUT | out | about 0.72 to 1.40 V | TAC voltage, into a readout bus of 5 kOhm and 2 pF |
| FLAG | out | logic | peak found while armed |
| VALID | out | logic | TAC stopped after a found peak |
| VDD, VSS | supply | 1.8 V | shared by the analog blocks and the logic |

Logic inputs come through a kit buffer (sky130_fd_sc_hd__buf_2) from sources with 1 ns edges in
every bench.

## 3. Operating conditions

The specification's corners, each simulated with the kit's matching resistor and capacitor
corner:

| Corner | Transistors | Supply | Temperature |
|---|---|---|---|
| tt | typical | 1.8 V | 27 C |
| ss_cold | slow | 1.7 V | -20 C |
| ss_hot | slow | 1.7 V | 85 C |
| ff_cold | fast | 1.9 V | -20 C |
| ff_hot | fast | 1.9 V | 85 C |

Three crossings outside these corners (slow and cold with low passives, fast and hot on the low
supply, fast with high passives) were run outside CI; `doc/crossed_corners.md` has what each
block did there.

Normal use: after power-up or a change of TP, wait for the baseline holder to bring vsh to VBLR
(far longer than the bias's start-up, section 9), set TAU by calibration, then assert RST before
the first event. Hold RST for at least 0.3 us: a 20 ns RST leaves TAC_OUT below its reset level
for the next event.

## 4. Performance

The specification's rows, from the whole CI run of commit 1aed29e (`.ci/run` on a clean clone
with an empty HOME; README's table is the same run's). "Worst" is the worst figure over the
corners (or over the mismatch samples, as the row says), "margin" its distance to the limit in
the limit's unit (negative: missed). Source T is the transistors with the extracted peak
detector; L the extracted peak detector alone; M the model against T; R the sequencer's RTL, its
mapped netlist (Icarus) and its routed layout (OpenROAD).

| Row | Limit | Worst | Corner | Margin | Source |
|---|---|---|---|---|---|
| Held-peak INL, 2 to 100 fC, 1 us | at most 1% FS | 0.269% | ss_cold | 0.731 | T |
| ENC at 3 pF, 1 nA, 1 us (.noise estimate) | at most 400 e | 355.1 e | ss_hot | 44.9 | T |
| ENC at typical (stretch) | at most 300 e | 288.6 e | tt | 11.4 | T |
| Event-time walk, 5 to 100 fC, 500 ns ramp, 1 us | at most 20 ns | 52.4 ns | ff_hot | -32.4 (missed) | T |
| Peaking time, 0.5 us setting | 450 to 550 ns | 475.6 to 529.1 ns | ss_hot | 20.9 | T |
| Peaking time, 1 us setting | 900 to 1100 ns | 971.8 to 1013.7 ns | ff_hot | 71.8 | T |
| Threshold at 2 fC after trim, mean -+ 3 sigma | 1.5 to 2.5 fC | 1.660 to 2.333 fC | tt, 30 samples | 0.160 | T |
| Threshold spread before trim, 1 sigma | reported | 0.421 fC | tt, 30 samples | | T |
| Channel power, 0.5 and 1 us settings | at most 360 uW | 341.8 uW | tt | 18.2 | T |
| Model held amplitude against the transistors, 50 fC | at most 2% FS | 0.495% | tt | 1.505 | M |
| Whole channel at tt: events armed, held and timed | 12 of 12 | 12 | tt | 0 | T |
| Whole channel at every corner | 12 of 12 | 12 | every corner | 0 | T |
| Phase margin, charge amplifier | at least 45 deg | 89.4 | ss_cold | 44.4 | T |
| Phase margin, shaper section 1 | at least 45 deg | 51.9 | ff_hot | 6.9 | T |
| Phase margin, shaper section 2 | at least 45 deg | 68.7 | ff_hot | 23.7 | T |
| Phase margin, baseline holder | at least 45 deg | 88.4 | ff_cold | 43.4 | T |
| Phase margin, peak detector (2 nA to 6 uA) | at least 45 deg | 47.0 | ff_cold | 2.0 | T |
| Phase margin, PK_OUT and TAC_OUT buffers | at least 45 deg | 61.2 | ff_hot | 16.2 | T |
| Bias start-up within 5% | at most 50 us | 11.9 us | ss_cold | 38.1 | T |
| Sequencer bench around the model | 0 failures | 0 | | 0 | R, M |
| Sequencer reset test | 0 unknown outputs | 0 | | 0 | R |
| Sequencer through the stock flow: routing violations | 0 | 0 | | 0 | R |
| Setup slack, slow and fast, 5% derate | at least 0 ns | 17.26 ns | | 17.26 | R |
| Hold slack, slow and fast, 5% derate | at least 0 ns | 0.34 ns | | 0.34 | R |
| Drawn peak detector alone: held-peak INL | at most 1% FS | 0.298% | ff_hot | 0.702 | L |

The project's own rows (review cases, matching, saturation margin) are in README's table of the
same run; those not met are in section 13.

## 5. Curves

Pulse shape after a 10 fC fast charge at both speeds, at each corner's calibrated TAU code
(shape bench records):

![pulse shapes](ds_pulse.png)

Held-peak INL at 1 us against charge, fast charge and 500 ns ramp (inl bench records; dashed:
the row's limit):

![INL](ds_inl.png)

ENC and its parts at each corner (noise bench; the parts add in quadrature to the total):

![ENC](ds_enc.png)

The parts in electrons (each in quadrature; the noise bench's .noise estimate at the calibrated
TAU code):

| Corner | Total | Input device | Reset | Fold and load | Shaper | Baseline holder | Bias | Leakage | Bench sources | Total, 500 ns ramp's gain |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 288.6 | 125.3 | 44.7 | 88.0 | 226.6 | 24.9 | 32.9 | 65.8 | 21.3 | 311.4 |
| ss_cold | 292.1 | 118.8 | 41.2 | 81.5 | 238.4 | 22.2 | 25.4 | 66.5 | 21.8 | 314.3 |
| ss_hot | 355.1 | 149.7 | 49.9 | 103.4 | 289.6 | 23.8 | 32.1 | 65.8 | 26.8 | 383.3 |
| ff_cold | 225.9 | 101.8 | 42.3 | 73.1 | 165.5 | 18.6 | 30.9 | 68.1 | 14.8 | 241.7 |
| ff_hot | 272.6 | 128.6 | 50.1 | 91.7 | 200.6 | 19.6 | 38.7 | 66.4 | 18.2 | 293.5 |

The shaper's share is the largest: its amplifiers work behind a front end of 2 mV/fC (Cf 0.5 pF)
and A1's gain of 1.5; doc/shaper_plan.md has the level and noise plan.

Event time against charge, read from the TAC as the chip reads it (walk bench):

![walk](ds_walk.png)

Threshold of each of 30 fixed-seed mismatch samples at tt, at trim code 8 and at the code the
trim search picks (threshold bench):

![threshold](ds_threshold.png)

The curves are drawn by `make datasheet-plots` (`scripts/datasheet_plots.py`) from the run
folders of the run named in section 4.

## 6. Peaking time, the two speeds and TAU

TP selects 1 us (TP = 1) or 0.5 us (TP = 0). TAU[2:0] trims every time constant of the shaper
together, from 0.63 to 1.33 of nominal in about 10% steps. It is set on each chip by a
test-pulse calibration at its operating supply and temperature: the code whose 1 us peaking
time is nearest 1 us, kept for 0.5 us. It is set again when the temperature moves: a code set
at 27 C and held gives a peaking time more than 10% long at 85 C on a fast die. Every channel
bench calibrates first, as a user does. At the calibrated code (shape bench, 10 fC fast charge):

| Corner | TAU code | Peaking time, 1 us (ns) | Peaking time, 0.5 us (ns) | Gain, 1 us (mV/fC) |
|---|---|---|---|---|
| tt | 3 | 979.4 | 488.1 | 5.99 |
| ss_cold | 1 | 1013.7 | 520.8 | 5.21 |
| ss_hot | 0 | 1002.2 | 529.1 | 4.99 |
| ff_cold | 6 | 1008.7 | 484.7 | 6.76 |
| ff_hot | 5 | 971.8 | 475.6 | 6.61 |

The code sits at the end of its range at ss_hot (0): the trim has no room left there. At the
crossing of fast transistors with high resistors and capacitors at 85 C, code 0 gives 563.6 ns
at 0.5 us, over the row's 550 (section 13). A 500 ns charge ramp peaks 7% lower than a fast
charge at 1 us and 29% lower at 0.5 us (ballistic deficit at tt, shape bench).

## 7. Threshold and its trim

VTH is absolute: the threshold is VTH - VBLR over the front end's gain, about 6 mV/fC. TRIM[3:0]
adds a binary current into the discriminator's input stage, 0.3 fC a step, code 8 zero, range
-2.4 to +2.1 fC. Per chip, the trim is found by bisecting the firing charge at code 8 and
picking the code that brings it nearest the target; the threshold bench does this for each of 30
fixed-seed mismatch samples. Before trim the firing charge spreads by 0.42 fC (1 sigma); after
it, mean -+ 3 sigma lies within 1.660 to 2.333 fC against the row's 1.5 to 2.5. The
discriminator's hysteresis is about 0.5 fC. The baseline holder keeps vsh's baseline within
-3.92 to +3.52 mV of VBLR (mean -+ 3 sigma over 30 samples at 1 nA, 1 us).

## 8. Timing

The event time is read from the TAC as the chip reads it: t_event = t_STOP - (V_TAC - V_TAC0) /
slope, with the slope taken from two events whose STOPs lie apart (walk bench).

| Corner | Walk, 500 ns ramp (ns; row at most 20) | Walk, fast charge (ns) |
|---|---|---|
| tt | 26.0 | 19.1 |
| ss_cold | 32.1 | 29.6 |
| ss_hot | 30.1 | 17.1 |
| ff_cold | 46.0 | 56.5 |
| ff_hot | 52.4 | 39.6 |

- pf's delay after vsh's true top, peak detector alone (pkd_hold, 500 ns ramp at 1 us): its
  spread over 5 to 100 fC is 49.5 ns at tt and 19.0 (ss_cold) to 110.5 ns (ff_hot) at nominal;
  over 30 fixed-seed samples at tt, mean + 3 sigma 101.9 ns (row pkd_pf_walk, at most 20,
  missed), 1 sigma of the delay at 5 fC 24.2 ns. While tracking at rest, pf's comparator sees
  x 12.0 (ss_hot) to 29.2 mV (ff_hot) below vpf at nominal, and none of 30 samples at tt rests
  with pf high (row pkd_pf_rest).
- In the channel's main job at tt (`make event`, 50 fC at 1 us, on the cells of commit 6dca72e),
  pf comes 1046 ns after a fast charge and 1314 ns after the start of a 500 ns ramp.
- TAC: slope 0.108 to 0.129 mV/ns (mean -+ 3 sigma of 30 samples at tt, row 0.08 to 0.18);
  reset level about 0.72 V, made inside the TAC; the output buffer's range to 1.40 V, so STOP
  within 3.5 us of pf.

## 9. Power

Channel power while it waits for events (RST low after a clear, tracking, no charge), TRIM code
15 (the code that draws the most), 1.8 V, 27 C: 341.84 uW (0.5 us) and 341.83 uW (1 us) (row
at most 360). Over 20 us with one 50 fC fast event and one 50 fC ramp: 334.23 uW (0.5 us) and
335.76 uW (1 us).

Power by block in the waiting state, from
`signoff sim signoff/kazan_anode.toml power_blocks --corner tt` (a bench-side copy of the top
with a supply meter in front of each block), on the cells of commit 64d00db; the blocks changed
since (the charge amplifier's load, the bias block's cascode gate, the TAC's OTA1 pair, the peak
detector's cascode bias) moved the channel's total by 0.02 uW:

| Block | uW |
|---|---|
| shaper | 130.5 |
| charge amplifier | 103.8 |
| peak detector | 57.3 |
| bias | 20.6 |
| TAC output buffer | 9.2 |
| PK_OUT buffer | 9.2 |
| discriminator | 6.0 |
| TAC | 3.2 |
| baseline holder | 2.1 |
| sequencer (standard cells, leakage) | 0.0003 |
| **sum** | **341.8** (the unmetered channel: 341.8) |

The bias reaches 5% of its final current 9.8 to 11.9 us after the start of a 10 us supply
ramp (row at most 50 us).

## 10. Event sequencer and model

`rtl/sequencer.sv`, synthesisable SystemVerilog, mapped by Yosys to sky130_fd_sc_hd and
simulated from the kit's transistor-level cell netlists in every channel bench. Each input edge
is its own clock and RST an asynchronous clear: a rising disc arms the channel only while pf is
low; the first rising pf while armed sets found (hld, tac_run, FLAG); a rising STOP stops the TAC
and sets VALID if a peak was found; pf and disc edges while unarmed are ignored.

- Reset test (Icarus): from all 81 power-up states of its four registers (0, 1 or x each), with
  every level of disc, pf and stop, and the mapped netlist from x: 0 unknown outputs after RST.
- Self-checking bench around the model (`tb/logic_tb.sv`): four fixed-seed runs of 48 sequences
  (charges 1 to 120 fC, both speeds, leakage 0 to 1 nA, STOP before and after the peak, RST short
  and long, during a pulse and between events, a second event before RST): 0 failures.
- Stock OpenROAD flow (`flow/`, sky130hd, the slow and fast corners, 5% derate; each event input
  a clock of its own, laid on one event's timeline in `flow/sequencer.sdc`): 0 routing
  violations, worst setup slack 17.26 ns, worst hold slack 0.34 ns.

The real-number model (`model/kazan_anode.sv`) has the IP's pins and the RTL sequencer inside.
Its parameters come from block runs at each corner (the model bench: the front end's gain, time
scale and delay at the calibrated TAU code, the peak detector's held error and pf delay, the
TAC's slope). On one 50 fC event at 1 us it holds 300.9 mV against the transistors' 297.9 mV at
tt (0.50% of full scale; 0.37 to 0.50% over the corners). It leaves out noise, mismatch,
slewing and swing limits. Its long records (linearity, walk, threshold over every trim code,
event rate) are in `doc/model_records.md`; its walk does not stand for the transistors' (pf's
lag is taken at one amplitude).

## 11. The drawn peak detector

`layout/pkd.tcl` draws the peak detector and its 2 pF MIM hold capacitor in Magic from the kit's
device generators (`make layout`): input pair in a common centroid with dummies, Mh beside its
replicas, Ch's bottom plate on the quiet node. Its bounding box is 228.9 um by 55.3 um (0.0127
mm2). Zero DRC errors and an LVS match (`signoff run signoff/pkd.toml`). Its own datasheet,
with its loop's phase margin at each tracking current and its timing alone, is
`doc/pkd_datasheet.md`.

![peak detector layout](pkd_layout.png)

## 12. Planted faults

Each is a patch in `tests/faults/` that signoff applies to a copy of the project; its first
lines say that it is a deliberate test bug. In the run of section 4 each was caught:

| Fault | Slip | Caught by |
|---|---|---|
| tac_ramp_copy_doubled | the TAC's ramp copy given m=2: the slope doubles | row tac_slope_match, 0.255 mV/ns against 0.18 |
| vsh_wire_load_3p | vsh's wire estimate in the channel's top written 3p for 30f | row model_agree, 12.3 to 20.4% of full scale against 2 |
| sequencer_valid_not_reset | valid_q left out of the sequencer's reset | row logic_reset, 651 unknown outputs |
| pkd_pair_drain_swapped | one unit of the peak detector's input pair wired to the other fold node in the layout | LVS of `signoff/pkd.toml` |

## 13. Not met

Everything not met stands in `signoff/pending`, which CI prints:

- Walk: 26.0 to 52.4 ns against 20, with pf's spread on the peak detector alone (pkd_pf_walk
  101.9 ns; pkd_tpf_walk -100.6 ns at ff_hot on the drawn block). The peak detector's loop,
  stable at nA, lags most on small pulses; three recorded attempts in `doc/failures.md`.
- Crossings run outside CI (`doc/crossed_corners.md`): the 0.5 us setting at fast transistors
  with high resistors and capacitors at 85 C, 563.6 ns at TAU code 0 against 550, and one of
  function's twelve events lost there; saturation margins of 31 to 36 mV at slow transistors
  with low resistors and capacitors at -20 C.

Met with little room: the peak detector's loop margin at 2 nA, 47.0 deg at ff_cold (row at least
45); the saturation margin at full scale, 53.0 mV at ff_hot (the charge amplifier's load; row
at least 50).
