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

Blocks (one subcircuit a file in `cells/`, hand-written SPICE): `csa` charge amplifier (PMOS
input, folded cascode, Cf 0.5 pF, a saturated lvt PMOS reset stack with a replica gate bias),
`shaper` (A1 with the pole-zero legs, a real pole and the CR around A2, then two Sallen-Key
complex-pole sections; TP and TAU switch resistor and capacitor banks; its level and noise plan
is `doc/shaper_plan.md`), `blh` baseline holder, `disc` discriminator with 4-bit threshold trim,
`pkd` peak detector with peak-found output (drawn in Magic from the kit's device generators,
`layout/pkd.tcl`; picture `doc/pkd_layout.png`), `tac` current-ramp time-to-amplitude
converter, `outbuf` output buffer (used twice), `bias` self-biased constant-gm reference, and
the top `kazan_anode`. The event sequencer is synthesisable SystemVerilog (`rtl/sequencer.sv`),
mapped by Yosys to sky130_fd_sc_hd and simulated from the kit's transistor-level cell netlists in
every channel bench.

## Results

From the whole CI run (`make test` on a clean clone) of commit 9ca7f78: every bench at every
corner, every figure from the schematic, that is the transistor-level netlists with estimated
wire loads (no block is drawn yet). The verdict was SIGNOFF OPEN, not a sign-off: the rows not
met and the parts not built are listed, with their figures, in `signoff/pending`. Rows "not
measured" had a corner without a value (a bench that failed, or ran past the 30-minute limit
there); their figures at the other corners are in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole channel on transistors: of 12 events (2, 20, 100 fC; fast pulse and 500 ns ramp; 0.5 and 1 us), those armed, held and timed | at least 12 | 12 | events | tt | 12 | 12 | met on the schematic |
| Whole channel on transistors, every corner: events armed, held and timed, of 12 | at least 12 | 0 | events | ss_cold | 0 | 12 | missed on the schematic |
| Held-peak INL over 2 to 100 fC, 1 us, read 2 us after peak-found, fast pulse and 500 ns ramp, extracted peak detector | at most 1 |  | % FS |  |  |  | not measured |
| ENC estimate from .noise at 3 pF, 1 nA, 1 us, worst corner | at most 400 | 405.69 | e rms | ss_hot | 324.02 | 405.69 | missed on the schematic |
| Event-time walk read from the TAC over 5 to 100 fC, 1 us, 500 ns charge ramp | at most 20 | 47.005 | ns | ff_hot | 1.5886e-05 | 47.005 | missed on the schematic |
| Peaking time, 0.5 us setting, fast charge input | at least 450, at most 550 |  | ns |  |  |  | not measured |
| Peaking time, 1 us setting, fast charge input | at least 900, at most 1100 | 1029.4 | ns | ss_cold | 974.01 | 1029.4 | met on the schematic |
| Discriminator threshold at 2 fC after the 4-bit trim: mean -+ 3 sigma over fixed-seed mismatch | at least 1.5, at most 2.5 | 1.6822 | fC | tt, 3sigma of 30 samples | 1.6822 | 2.2933 | met on the schematic |
| Discriminator threshold spread before trim, 1 sigma (reported) | no limit | 0.6399 | fC | tt, sigma of 30 samples | 0.6399 | 0.6399 | measured on the schematic (stretch) |
| Channel power, 0.5 us setting, 1.8 V, 27 C | at most 360 | 292.2 | uW | tt | 292.2 | 292.2 | met on the schematic |
| Channel power, 1 us setting, 1.8 V, 27 C | at most 360 | 293.09 | uW | tt | 293.09 | 293.09 | met on the schematic |
| Real-number model held amplitude against the transistors at 50 fC | at most 2 |  | % FS |  |  |  | not measured |
| Phase margin, charge amplifier loop, 3 pF detector | at least 45 |  | deg |  |  |  | not measured |
| Phase margin, shaper section 1, both speeds | at least 45 |  | deg |  |  |  | not measured |
| Phase margin, shaper section 2, both speeds | at least 45 |  | deg |  |  |  | not measured |
| Phase margin, baseline-holder loop around the shaper | at least 45 |  | deg |  |  |  | not measured |
| Phase margin, peak-detector tracking loop, worst over its tracking currents (2 nA to 6 uA) | at least 45 |  | deg |  |  |  | not measured |
| Phase margin, held-amplitude output buffer, with its output load | at least 45 |  | deg |  |  |  | not measured |
| Phase margin, TAC output buffer, with its output load | at least 45 |  | deg |  |  |  | not measured |
| Self-biased reference: bias current within 5% of final, from the start of a 10 us supply ramp, all nodes at 0 | at most 50 | 13.45 | us | ss_cold | 9.8919 | 13.45 | met on the schematic |
| Self-checking sequencer bench around the channel model | at most 0 |  | failures |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  | outputs |  |  |  | not measured |
| Sequencer through the kit's stock OpenROAD flow: routing violations | at most 0 |  | violations |  |  |  | not measured |
| Worst setup slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| ENC estimate at typical (stretch) | at most 300 | 353.58 | e rms | tt | 353.58 | 353.58 | missed on the schematic (stretch) |
| Event-time walk (stretch) | at most 10 | 47.005 | ns | ff_hot | 1.5886e-05 | 47.005 | missed on the schematic (stretch) |
| Held 100 fC peak, 0.3 us RST, then 5 fC 1, 2 and 3 us later: runs that leave the channel armed with no FLAG | at most 0 | 0 | runs | tt | 0 | 0 | met on the schematic |
| VBLR's largest move when a 20 ns or 2 us RST resets the TAC after a full ramp | at most 0.1 | 0.0090879 | mV | ss_hot | 0.00050322 | 0.0090879 | met on the schematic |
| disc or FLAG rising edges after a 20 ns or 2 us RST resets the TAC after a full ramp | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |

The walk rows' least value (1.6e-5 ns, at ss_cold) came from records in which no event armed and
the TAC never ran; the walk measurement of that commit took the TAC's drift for event times, and
now refuses such a record (ss_cold gives no walk value until the channel works there).

Figures at tt from the same run, not rows: TAU code 3, peaking 1009 and 504 ns, G 5.97 and
5.99 mV/fC at 1 and 0.5 us (within 0.6% over speeds and codes), vcsa's largest excursion 98 mV,
INL 0.20%, walk 13.1 ns, TAC slope 0.118 V/us and top 1.10 V; the sequences bench loses no 5 fC
event after a held 100 fC peak and a 0.3 us RST at any corner (rearm_lost 0). CPU time of each
bench at each corner: `doc/cpu_time.md`.

## Commands

The main job (the whole channel at typical on one 50 fC event, printing its held amplitude and
event time):

    make event

The tests (measurement unit tests, then `signoff run` on every configuration in `signoff/`, then
the list of rows and parts still pending):

    make test

Both set up what they need on a fresh machine of this kind (a Python virtual environment in
`build/` with numpy and pytest; the sequencer's synthesis and netlist). One bench at one corner
while designing: `make sim-shape CORNER=tt` (any bench name of `signoff/kazan_anode.toml`).

## Tools

The project needs `signoff`, the sign-off command installed on this machine: it runs the benches
at every corner of the specification, with fixed-seed mismatch where a row asks for it, and holds
each figure to the locked limits. Its last line is the verdict; only **SIGNOFF PASS** is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. It also needs
Yosys (with read_slang), ngspice, Magic, Python 3 and the SKY130 kit under `PDK_ROOT`.

## Layout of the repository

- `cells/` block netlists (hand-written SPICE) and the channel top; `layout/pkd.tcl` the peak
  detector's layout script (`make layout`, into `build/layout/`).
- `rtl/` the event sequencer; `scripts/` its synthesis script, the SPICE writer for the mapped
  netlist, the layout picture's script, and the CPU table of a whole run (`make cpu-table`,
  doc/cpu_time.md).
- `benches/` plain ngspice decks and the fixtures they include (the stability bench's loop
  breaks in `benches/loop_breaks.txt`); `measure/` the measurements that the benches' post
  scripts and command benches make, tested in `tests/` (planted faults in `tests/faults/`).
- `signoff/` the configurations (`kazan_anode.toml`, the channel; `pkd.toml`, the drawn peak
  detector alone), the locked limits (copied unchanged) and the pending list.
- `doc/` the design review table, the shaper's level and noise plan, the design failures met,
  the crossed corners (`doc/crossed_corners.md`, run outside CI with `doc/crossed/`), and each
  bench's CPU time at each corner.
