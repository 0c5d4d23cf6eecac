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
commit a29f915 (the same table as that of commit f3d8a3f, whose cells differ only in comments):
every bench at every corner, both configurations, verdict SIGNOFF OPEN for each (everything that
failed is listed in `signoff/pending`). The peak detector is drawn and extracted in every channel
bench and in the blocks' benches that use it (signoff's table says "on the schematic" for the
channel, a configuration of kind models, whose other blocks are transistor-level netlists with
estimated wire loads). The whole-channel rows (function) run with VTH 0.706 V, about 1 fC over
VBLR. A 2 fC event needs VTH below 2 fC. The power rows read the channel waiting for events (RST
low after a clear, tracking, no charge) at TRIM code 15, the code that draws the most; over a 20
us cycle with one 50 fC event the same bench reads 337.88 uW (0.5 us) and 338.64 uW (1 us).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole channel on transistors: of 12 events (2, 20, 100 fC; fast pulse and 500 ns ramp; 0.5 and 1 us), those armed, held and timed | at least 12 | 12 | events | tt | 12 | 12 | met on the schematic |
| Whole channel on transistors, every corner: events armed, held and timed, of 12 | at least 12 | 12 | events | tt | 12 | 12 | met on the schematic |
| Held-peak INL over 2 to 100 fC, 1 us, read 2 us after peak-found, fast pulse and 500 ns ramp, extracted peak detector | at most 1 | 0.506 | % FS | ff_hot | 0.064239 | 0.506 | met on the schematic |
| ENC estimate from .noise at 3 pF, 1 nA, 1 us, worst corner | at most 400 | 355.91 | e rms | ss_hot | 224.37 | 355.91 | met on the schematic |
| Event-time walk read from the TAC over 5 to 100 fC, 1 us, 500 ns charge ramp | at most 20 | 51.414 | ns | ff_hot | 26.276 | 51.414 | missed on the schematic |
| Peaking time, 0.5 us setting, fast charge input | at least 450, at most 550 | 529 | ns | ss_hot | 475.5 | 529 | met on the schematic |
| Peaking time, 1 us setting, fast charge input | at least 900, at most 1100 | 971.63 | ns | ff_hot | 971.63 | 1013.7 | met on the schematic |
| Discriminator threshold at 2 fC after the 4-bit trim: mean -+ 3 sigma over fixed-seed mismatch | at least 1.5, at most 2.5 | 1.663 | fC | tt, 3sigma of 30 samples | 1.663 | 2.3329 | met on the schematic |
| Discriminator threshold spread before trim, 1 sigma (reported) | no limit | 0.4204 | fC | tt, sigma of 30 samples | 0.4204 | 0.4204 | measured on the schematic (stretch) |
| Channel power, 0.5 us setting, 1.8 V, 27 C | at most 360 | 341.82 | uW | tt | 341.82 | 341.82 | met on the schematic |
| Channel power, 1 us setting, 1.8 V, 27 C | at most 360 | 341.82 | uW | tt | 341.82 | 341.82 | met on the schematic |
| Real-number model held amplitude against the transistors at 50 fC | at most 2 |  | % FS |  |  |  | not measured |
| Phase margin, charge amplifier loop, 3 pF detector | at least 45 | 89.151 | deg | ss_cold | 89.151 | 101.21 | met on the schematic |
| Phase margin, shaper section 1, both speeds | at least 45 | 51.896 | deg | ff_hot | 51.896 | 56.257 | met on the schematic |
| Phase margin, shaper section 2, both speeds | at least 45 | 68.679 | deg | ff_hot | 68.679 | 81.377 | met on the schematic |
| Phase margin, baseline-holder loop around the shaper | at least 45 | 88.393 | deg | ff_cold | 88.393 | 89.097 | met on the schematic |
| Phase margin, peak-detector tracking loop, worst over its tracking currents (2 nA to 6 uA) | at least 45 | 49.29 | deg | ff_cold | 49.29 | 60.852 | met on the schematic |
| Phase margin, held-amplitude output buffer, with its output load | at least 45 | 61.164 | deg | ff_hot | 61.164 | 76.4 | met on the schematic |
| Phase margin, TAC output buffer, with its output load | at least 45 | 61.164 | deg | ff_hot | 61.164 | 76.4 | met on the schematic |
| Self-biased reference: bias current within 5% of final, from the start of a 10 us supply ramp, all nodes at 0 | at most 50 | 11.902 | us | ss_cold | 9.8419 | 11.902 | met on the schematic |
| Self-checking sequencer bench around the channel model | at most 0 |  | failures |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| Sequencer through the kit's stock OpenROAD flow: routing violations | at most 0 |  | violations |  |  |  | not measured |
| Worst setup slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| ENC estimate at typical (stretch) | at most 300 | 287.54 | e rms | tt | 287.54 | 287.54 | met on the schematic (stretch) |
| Event-time walk (stretch) | at most 10 | 51.414 | ns | ff_hot | 26.276 | 51.414 | missed on the schematic (stretch) |
| Phase margin, peak-detector tracking loop, worst over its tracking currents (2 nA to 6 uA), fast transistors at 85 C and 1.7 V | at least 45 | 57.673 | deg | ff_hot vdd=1.7 | 57.673 | 57.673 | met on the schematic |
| Held 100 fC peak, 0.3 us RST, then 5 fC 1, 2 and 3 us later: runs that leave the channel armed with no FLAG | at most 0 | 0 | runs | tt | 0 | 0 | met on the schematic |
| VBLR's largest move when a 20 ns or 2 us RST resets the TAC after a full ramp | at most 0.1 | 0.0016437 | mV | ss_hot | 0.00070713 | 0.0016437 | met on the schematic |
| disc or FLAG rising edges after a 20 ns or 2 us RST resets the TAC after a full ramp | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| Held 100 fC peak, 0.3 us RST, then 5 fC 1, 2 and 3 us later: events lost (no FLAG), the peak detector not ready within 1 us of RST | at most 0 | 0 | events | tt | 0 | 0 | met on the schematic |
| 2 fC fast 1 us after a 0.3 us RST that follows a held 100 fC peak, 1 nA leakage: event lost (no FLAG) | at most 0 | 0 | events | tt | 0 | 0 | met on the schematic |
| RST released at the peak of a 100 fC pulse: FLAG rises before the next event | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| 20 fC fast 2.2 us after RST was released at the peak of a 100 fC pulse: event lost (no FLAG) | at most 0 | 0 | events | tt | 0 | 0 | met on the schematic |
| A 100 fC ramp 1.7 us after a found 20 fC event, before RST: PK_OUT's move (0.2% of full scale, a fifth of the INL row) | at most 1.2 | 0.25992 | mV | ss_cold | 0.024157 | 0.25992 | met on the schematic |
| Peak detector alone, 500 ns ramp at 1 us: held amplitude's largest residual from a line over 2 to 100 fC, mean + 3 sigma over fixed-seed mismatch | at most 0.5 | 0.26229 | % FS | tt, 3sigma of 30 samples | -0.10628 | 0.26229 | met on the schematic |
| Peak detector alone, 500 ns ramp at 1 us: spread of pf's delay after the true peak over 5 to 100 fC, mean + 3 sigma over fixed-seed mismatch | at most 20 | 131.6 | ns | tt, 3sigma of 30 samples | -23.449 | 131.6 | missed on the schematic |
| Peak detector alone: held error at 100 fC (600 mV), 1 sigma over fixed-seed mismatch (reported) | no limit | 0.81821 | mV | tt, sigma of 30 samples | 0.81821 | 0.81821 | measured on the schematic (stretch) |
| Peak detector alone: pf's delay after the true peak at 5 fC, 1 sigma over fixed-seed mismatch (reported) | no limit | 34.577 | ns | tt, sigma of 30 samples | 34.577 | 34.577 | measured on the schematic (stretch) |
| TAC ramp slope read at TAC_OUT through its buffer and the bus: mean -+ 3 sigma over fixed-seed mismatch | at least 0.08, at most 0.18 | 0.10792 | mV/ns | tt, 3sigma of 30 samples | 0.10792 | 0.12908 | met on the schematic |
| vsh's DC baseline less VBLR at 1 nA, 1 us, front end: mean -+ 3 sigma over fixed-seed mismatch | at least -7.2, at most 7.2 | -3.9163 | mV | tt, 3sigma of 30 samples | -3.9163 | 3.5189 | met on the schematic |
| Undershoot after 100 fC (fast charge, 1 us), % of the peak: 1 sigma over fixed-seed mismatch (reported) | no limit | 0.054928 | % | tt, sigma of 30 samples | 0.054928 | 0.054928 | measured on the schematic (stretch) |

The same run, besides the table:

- function 12 of 12 at every corner. walk 26.3 (tt), 32.5 (ss_cold), 33.1 (ss_hot), 45.2
  (ff_cold), 51.4 ns (ff_hot).
- TAU codes 3 (tt), 1 (ss_cold), 0 (ss_hot), 6 (ff_cold), 5 (ff_hot). ENC at tt 288 e, of which
  input device 125, reset 45, fold and load 85, shaper 227, baseline holder 25, bias 32, leakage
  66 and the bench's own sources 21 e (each in quadrature); at ss_hot 356 e with the shaper's
  share 291 e and a gain of 4.96 mV/fC at TAU code 0.
- The drawn peak detector alone (`signoff run signoff/pkd.toml`): zero DRC errors, LVS match,
  pkd_inl at most 0.292% of full scale over the five corners (met); pf's delay after the peak at
  5 fC less that at 100 fC (row pkd_tpf_walk, -20 to 20 ns) -99.7 ns at ff_hot, missed. Its
  datasheet: `doc/pkd_datasheet.md`.
- Planted faults: the TAC's ramp copy doubled, caught by tac_slope_match (0.255 mV/ns against
  0.18); a pair's drain wired to the other side in the peak detector's layout, caught by LVS.
- On the machine that ran it, the whole `.ci/run` took 11.8 minutes of wall time and 86
  CPU-minutes on 8 cores.

The crossed corners, run outside CI, are in `doc/crossed_corners.md`. CPU time of each bench at
each corner: `doc/cpu_time.md`.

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
