# Kazan-Anode

Kazan-Anode is an anode readout channel for pixelated CdZnTe gamma-ray spectrometers, built as
transistor-level IP on SKY130 at 1.8 V. One channel turns the charge from a 3 pF pixel into a held
peak amplitude (PK_OUT) and an amplitude-independent event time (TAC_OUT). The time comes from
peak-found timing: the current into the peak detector's hold capacitor follows the derivative of
the shaped pulse, and when it collapses at the peak a high-gain differential stage swings and
fires a comparator, so the event time marks the peak rather than a threshold crossing. Two
peaking times, 0.5 and 1 us, are selected by the TP pin.

```
 IN ─┬[csa]─vcsa─[shaper §1 ─ §2]─vsh─┬──────────┬──────────────┐
3 pF │  PMOS input, folded   TP, TAU   ▲   │        [disc]         [pkd]──vh──[outbuf]── PK_OUT
≤1nA │  cascode, Cf 0.5 pF,  VBLR      │   │      VTH, TRIM   trk hld │ pf
     │  saturated reset               [blh]◄┘         │disc     ▲  ▲  │
                                                     [sequencer: kit standard cells]◄─ RST, STOP
                                   [bias]             │ tac_run, clr     └─► FLAG, VALID
                                   every block        └─►[tac]──[outbuf]── TAC_OUT
```

Blocks (one subcircuit a file in `cells/`, hand-written SPICE):

- `csa` charge amplifier: PMOS input, folded cascode, Cf 0.5 pF, a saturated lvt PMOS reset
  stack with a replica gate bias.
- `shaper`: A1 with the pole-zero legs, a real pole and the CR around A2, then two Sallen-Key
  complex-pole sections; its level and noise plan is `doc/shaper_plan.md`. TP and TAU switch
  resistor and capacitor banks. TAU[2:0] is set on each chip by a test-pulse calibration at its
  operating supply and temperature (the code whose 1 us peaking time is nearest 1 us, kept for
  0.5 us), and set again when the temperature moves. A code set at 27 C and held gives a peaking
  time more than 10% long at 85 C on a fast die.
- `blh` baseline holder; `disc` discriminator with 4-bit threshold trim.
- `pkd` peak detector with peak-found output, drawn in Magic from the kit's device generators
  (`layout/pkd.tcl`; picture `doc/pkd_layout.png`).
- `tac` current-ramp time-to-amplitude converter; `outbuf` output buffer (used twice); `bias`
  self-biased constant-gm reference; and the top `kazan_anode`.

The event sequencer is synthesisable SystemVerilog (`rtl/sequencer.sv`), mapped by Yosys to
sky130_fd_sc_hd and simulated from the kit's transistor-level cell netlists in every channel
bench. On its own it has a reset test in Icarus (every power-up state of its registers, and the
mapped netlist from x), a self-checking bench around the channel model (`tb/`), and a run through
the kit's stock OpenROAD flow at the slow and fast corners with a 5% derate (`flow/`).

`model/kazan_anode.sv` is a real-number SystemVerilog model of the channel with the IP's pins and
the RTL sequencer inside. Its parameters come from block simulations at the same corner (the
model bench, `measure/model.py`), and it is held to the transistors on a 50 fC event. Records too
long for CI run on it (`make model-records`, `doc/model_records.md`). The datasheet is
`doc/datasheet.md`.

## Operation

- RST (active high) clears the sequencer, resets the TAC and returns the peak detector to
  tracking. RST is held for at least 0.3 us. A 20 ns RST leaves TAC_OUT below its reset level for
  the next event.
- After power-up, or a change of TP, the baseline holder takes far longer than the bias to bring
  vsh back to VBLR. Events are taken, and RST asserted before them, only once it has settled. An
  event before then can be lost.

## Results

From the whole CI run (`.ci/run` on a clean clone with an empty HOME, which runs `make test`) of
commit 1aed29e: every bench at every corner, both configurations, verdict SIGNOFF OPEN for each
(everything that failed is listed in `signoff/pending`), and the three planted faults of the
channel's configuration and the layout fault of the peak detector's each caught. The peak
detector is drawn and extracted in every channel bench and in the blocks' benches that use it
(signoff's table says "on the schematic" for the channel, a configuration of kind models, whose
other blocks are transistor-level netlists with estimated wire loads). The whole-channel rows
(function) run with VTH 0.706 V, about 1 fC over VBLR. A 2 fC event needs VTH below 2 fC. The
power rows read the channel waiting for events (RST low after a clear, tracking, no charge) at
TRIM code 15, the code that draws the most; over 20 us with one 50 fC fast event and one 50 fC
ramp the same bench reads 334.23 uW (0.5 us) and 335.76 uW (1 us).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole channel on transistors: of 12 events (2, 20, 100 fC; fast pulse and 500 ns ramp; 0.5 and 1 us), those armed, held and timed | at least 12 | 12 | events | tt | 12 | 12 | met on the schematic |
| Whole channel on transistors, every corner: events armed, held and timed, of 12 | at least 12 | 12 | events | tt | 12 | 12 | met on the schematic |
| Held-peak INL over 2 to 100 fC, 1 us, read 2 us after peak-found, fast pulse and 500 ns ramp, extracted peak detector | at most 1 | 0.26897 | % FS | ss_cold | 0.067406 | 0.26897 | met on the schematic |
| ENC estimate from .noise at 3 pF, 1 nA, 1 us, worst corner | at most 400 | 355.12 | e rms | ss_hot | 225.94 | 355.12 | met on the schematic |
| Event-time walk read from the TAC over 5 to 100 fC, 1 us, 500 ns charge ramp | at most 20 | 52.436 | ns | ff_hot | 25.972 | 52.436 | missed on the schematic |
| Peaking time, 0.5 us setting, fast charge input | at least 450, at most 550 | 529.14 | ns | ss_hot | 475.63 | 529.14 | met on the schematic |
| Peaking time, 1 us setting, fast charge input | at least 900, at most 1100 | 971.77 | ns | ff_hot | 971.77 | 1013.7 | met on the schematic |
| Discriminator threshold at 2 fC after the 4-bit trim: mean -+ 3 sigma over fixed-seed mismatch | at least 1.5, at most 2.5 | 1.6597 | fC | tt, 3sigma of 30 samples | 1.6597 | 2.333 | met on the schematic |
| Discriminator threshold spread before trim, 1 sigma (reported) | no limit | 0.42095 | fC | tt, sigma of 30 samples | 0.42095 | 0.42095 | measured on the schematic (stretch) |
| Channel power, 0.5 us setting, 1.8 V, 27 C | at most 360 | 341.84 | uW | tt | 341.84 | 341.84 | met on the schematic |
| Channel power, 1 us setting, 1.8 V, 27 C | at most 360 | 341.83 | uW | tt | 341.83 | 341.83 | met on the schematic |
| Real-number model held amplitude against the transistors at 50 fC | at most 2 | 0.495 | % FS | tt | 0.36829 | 0.495 | met on the schematic |
| Phase margin, charge amplifier loop, 3 pF detector | at least 45 | 89.367 | deg | ss_cold | 89.367 | 101.04 | met on the schematic |
| Phase margin, shaper section 1, both speeds | at least 45 | 51.897 | deg | ff_hot | 51.897 | 56.257 | met on the schematic |
| Phase margin, shaper section 2, both speeds | at least 45 | 68.677 | deg | ff_hot | 68.677 | 81.397 | met on the schematic |
| Phase margin, baseline-holder loop around the shaper | at least 45 | 88.393 | deg | ff_cold | 88.393 | 89.097 | met on the schematic |
| Phase margin, peak-detector tracking loop, worst over its tracking currents (2 nA to 6 uA) | at least 45 | 46.965 | deg | ff_cold | 46.965 | 60.932 | met on the schematic |
| Phase margin, held-amplitude output buffer, with its output load | at least 45 | 61.163 | deg | ff_hot | 61.163 | 76.405 | met on the schematic |
| Phase margin, TAC output buffer, with its output load | at least 45 | 61.163 | deg | ff_hot | 61.163 | 76.405 | met on the schematic |
| Self-biased reference: bias current within 5% of final, from the start of a 10 us supply ramp, all nodes at 0 | at most 50 | 11.882 | us | ss_cold | 9.8339 | 11.882 | met on the schematic |
| Self-checking sequencer bench around the channel model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Sequencer through the kit's stock OpenROAD flow: routing violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 17.257 | ns | tt | 17.257 | 17.257 | met |
| Worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 | 0.34213 | ns | tt | 0.34213 | 0.34213 | met |
| ENC estimate at typical (stretch) | at most 300 | 288.6 | e rms | tt | 288.6 | 288.6 | met on the schematic (stretch) |
| Event-time walk (stretch) | at most 10 | 52.436 | ns | ff_hot | 25.972 | 52.436 | missed on the schematic (stretch) |
| Phase margin, peak-detector tracking loop, worst over its tracking currents (2 nA to 6 uA), fast transistors at 85 C and 1.7 V | at least 45 | 57.534 | deg | ff_hot vdd=1.7 | 57.534 | 57.534 | met on the schematic |
| Held 100 fC peak, 0.3 us RST, then 5 fC 1, 2 and 3 us later: runs that leave the channel armed with no FLAG | at most 0 | 0 | runs | tt | 0 | 0 | met on the schematic |
| VBLR's largest move when a 20 ns or 2 us RST resets the TAC after a full ramp | at most 0.1 | 0.0016266 | mV | ss_hot | 0.00071229 | 0.0016266 | met on the schematic |
| disc or FLAG rising edges after a 20 ns or 2 us RST resets the TAC after a full ramp | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| Held 100 fC peak, 0.3 us RST, then 5 fC 1, 2 and 3 us later: events lost (no FLAG), the peak detector not ready within 1 us of RST | at most 0 | 0 | events | tt | 0 | 0 | met on the schematic |
| 2 fC fast 1 us after a 0.3 us RST that follows a held 100 fC peak, 1 nA leakage: event lost (no FLAG) | at most 0 | 0 | events | tt | 0 | 0 | met on the schematic |
| RST released at the peak of a 100 fC pulse: FLAG rises before the next event | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| 20 fC fast 2.2 us after RST was released at the peak of a 100 fC pulse: event lost (no FLAG) | at most 0 | 0 | events | tt | 0 | 0 | met on the schematic |
| A 100 fC ramp 1.7 us after a found 20 fC event, before RST: PK_OUT's move (0.2% of full scale, a fifth of the INL row) | at most 1.2 | 0.25695 | mV | ss_cold | 0.024487 | 0.25695 | met on the schematic |
| Peak detector alone, 500 ns ramp at 1 us: held amplitude's largest residual from a line over 2 to 100 fC, mean + 3 sigma over fixed-seed mismatch | at most 0.5 | 0.19137 | % FS | tt, 3sigma of 30 samples | -0.042755 | 0.19137 | met on the schematic |
| Peak detector alone, 500 ns ramp at 1 us: spread of pf's delay after the true peak over 5 to 100 fC, mean + 3 sigma over fixed-seed mismatch | at most 20 | 101.93 | ns | tt, 3sigma of 30 samples | 4.4115 | 101.93 | missed on the schematic |
| Peak detector alone: held error at 100 fC (600 mV), 1 sigma over fixed-seed mismatch (reported) | no limit | 0.35629 | mV | tt, sigma of 30 samples | 0.35629 | 0.35629 | measured on the schematic (stretch) |
| Peak detector alone: pf's delay after the true peak at 5 fC, 1 sigma over fixed-seed mismatch (reported) | no limit | 24.192 | ns | tt, sigma of 30 samples | 24.192 | 24.192 | measured on the schematic (stretch) |
| Peak detector alone, tracking at rest: pf high (1) or low (0), every one of 30 fixed-seed mismatch samples | at most 0 | 0 | high | tt sample 1 | 0 | 0 | met on the schematic |
| Peak detector alone, tracking at rest: vpf less x, Mh's gate, at the pf comparator's inputs (reported at each corner) | no limit | 21.986 | mV | tt | 12.038 | 29.196 | measured on the schematic (stretch) |
| TAC ramp slope read at TAC_OUT through its buffer and the bus: mean -+ 3 sigma over fixed-seed mismatch | at least 0.08, at most 0.18 | 0.10793 | mV/ns | tt, 3sigma of 30 samples | 0.10793 | 0.12908 | met on the schematic |
| vsh's DC baseline less VBLR at 1 nA, 1 us, front end: mean -+ 3 sigma over fixed-seed mismatch | at least -7.2, at most 7.2 | -3.9163 | mV | tt, 3sigma of 30 samples | -3.9163 | 3.5191 | met on the schematic |
| Undershoot after 100 fC (fast charge, 1 us), % of the peak: 1 sigma over fixed-seed mismatch (reported) | no limit | 0.055117 | % | tt, sigma of 30 samples | 0.055117 | 0.055117 | measured on the schematic (stretch) |
| Least Vds - Vdsat of the devices that the signal path needs saturated, channel at rest (RST low, tracking, 1 nA), both speeds | at least 50 | 56.482 | mV | ff_cold | 56.482 | 84.997 | met on the schematic |
| Least Vds - Vdsat of the devices that the signal path needs saturated, at full scale: vsh's peak after 100 fC (fast, 1 us) and the held state | at least 50 | 52.961 | mV | ff_hot | 52.961 | 89.003 | met on the schematic |
| Least Vds - Vdsat at rest, as margin_rest, over the blocks simulated from their schematics (all but the drawn peak detector) | at least 50 | 56.482 | mV | ff_cold | 56.482 | 84.997 | met on the schematic |
| Least Vds - Vdsat at full scale, as margin_fs, over the blocks simulated from their schematics (all but the drawn peak detector) | at least 50 | 52.961 | mV | ff_hot | 52.961 | 89.003 | met on the schematic |

The same run, besides the table:

- function 12 of 12 at every corner. walk 26.0 (tt), 32.1 (ss_cold), 30.1 (ss_hot), 46.0
  (ff_cold), 52.4 ns (ff_hot). INL 0.07 to 0.27% (ss_cold).
- TAU codes 3 (tt), 1 (ss_cold), 0 (ss_hot), 6 (ff_cold), 5 (ff_hot). ENC at tt 289 e, of which
  input device 125, reset 45, fold and load 88, shaper 227, baseline holder 25, bias 33, leakage
  66 and the bench's own sources 21 e (each in quadrature); at ss_hot 355 e with the shaper's
  share 290 e and a gain of 4.99 mV/fC at TAU code 0. Referred to the gain for a 500 ns ramp of
  the same charge: 311 e at tt, 383 e at ss_hot.
- The model against the transistors at 50 fC: 0.37 to 0.50% of full scale (tt: 300.9 against
  297.9 mV). The sequencer: 0 failures over 192 fixed-seed sequences around the model, 0 unknown
  outputs after reset, and after the stock flow 0 routing violations, worst setup slack 17.26 ns
  and hold slack 0.34 ns over the slow and fast corners with a 5% derate.
- Saturation margin (every device that the signal path needs saturated, the drawn peak detector
  included): at least 56.5 mV at rest (ff_cold) and 53.0 mV at full scale (ff_hot).
- The drawn peak detector alone (`signoff run signoff/pkd.toml`): zero DRC errors, LVS match,
  pkd_inl at most 0.298% of full scale (met); pf's delay after the peak at 5 fC less that at 100
  fC (row pkd_tpf_walk, -20 to 20 ns) -100.6 ns at ff_hot, missed. Its datasheet:
  `doc/pkd_datasheet.md`.
- Planted faults: the TAC's ramp copy doubled, caught by tac_slope_match (0.255 mV/ns against
  0.18); vsh's wire estimate written 3p for 30f in the channel's top, caught by model_agree (12.3
  to 20.4% of full scale); valid_q left out of the sequencer's reset, caught by logic_reset (651
  unknown outputs); a pair's drain wired to the other side in the peak detector's layout, caught
  by LVS.
- On the machine that ran it, the whole `.ci/run` took 19.4 minutes of wall time and 127
  CPU-minutes on 8 cores. The whole CI run of commit 7aa08ea (review mends that change no deck
  or row) gave the same table in 17.8 minutes and 117 CPU-minutes.

The crossed corners, run outside CI, are in `doc/crossed_corners.md`. CPU time of each bench at
each corner: `doc/cpu_time.md`. The datasheet: `doc/datasheet.md`.

## Commands

The main job (the whole channel at typical on one 50 fC event, as a fast charge and as a 500 ns
ramp, printing each one's held amplitude and event time):

    make event

The tests (measurement unit tests, then `signoff run` on every configuration in `signoff/`, then
the list of rows and parts still pending):

    make test

Both set up what they need on a fresh machine of this kind (a Python virtual environment in
`build/` with numpy and pytest; the sequencer's synthesis and netlist). One bench at one corner
while designing: `make sim-shape CORNER=tt` (any bench name of `signoff/kazan_anode.toml`).
The datasheet's curves from a whole run's records: `make datasheet-plots` (matplotlib, installed
into the same environment). The model's parameter file at one corner and its long records:
`make model-params CORNER=tt`, `make model-records`.

## Tools

The project needs `signoff`, the sign-off command installed on this machine: it runs the benches
at every corner of the specification, with fixed-seed mismatch where a row asks for it, and holds
each figure to the locked limits. Its last line is the verdict; only **SIGNOFF PASS** is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. It also needs
Yosys (with read_slang), ngspice, Magic, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts
under `FLOW_HOME`, Python 3 and the SKY130 kit under `PDK_ROOT`.

## Layout of the repository

- `cells/` block netlists (hand-written SPICE) and the channel top; `layout/pkd.tcl` the peak
  detector's layout script (`make layout`, into `build/layout/`).
- `rtl/` the event sequencer; `tb/` its reset test and its self-checking bench around the model;
  `flow/` its run through the stock OpenROAD flow (script, configuration, constraints).
- `model/` the channel's real-number model, its design parameter file and the parameter file of
  the model bench at tt, and a one-event bench.
- `scripts/` the sequencer's synthesis script, the SPICE writer for the mapped netlist, the
  layout picture's script, the CPU table of a whole run (`make cpu-table`, doc/cpu_time.md), the
  datasheet's curves, the power bench's metered copy of the top, and the model's records.
- `benches/` plain ngspice decks and the fixtures they include (the stability bench's loop
  breaks in `benches/loop_breaks.txt`); `measure/` the measurements that the benches' post
  scripts and command benches make, tested in `tests/` (planted faults in `tests/faults/`).
- `signoff/` the configurations (`kazan_anode.toml`, the channel; `pkd.toml`, the drawn peak
  detector alone), the locked limits (copied unchanged) and the pending list.
- `doc/` the datasheet and its curves, the peak detector's own datasheet, the design review
  table, the shaper's level and noise plan, the design failures met, the crossed corners
  (`doc/crossed_corners.md`, run outside CI with `doc/crossed/`), the model's records, and each
  bench's CPU time at each corner.
