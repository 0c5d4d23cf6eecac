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
≤1nA │  cascode, Cf 1 pF,    VBLR      │   │      VTH, TRIM   trk hld │ pf
     │  long-L reset Mf               [blh]◄┘         │disc     ▲  ▲  │
                                                     [sequencer: kit standard cells]◄─ RST, STOP
                                   [bias]             │ tac_run, clr     └─► FLAG, VALID
                                   every block        └─►[tac]──[outbuf]── TAC_OUT
```

Blocks (one subcircuit a file in `cells/`): `csa` charge amplifier, `shaper` (a CR, a real pole
and one complex pair, order 4, with the TP and TAU resistor and capacitor banks; written by
`scripts/gen_shaper.py`; the specification's two complex-pole sections are still open), `blh`
baseline holder,
`disc` discriminator with 4-bit threshold trim, `pkd` peak detector with peak-found output, `tac`
current-ramp time-to-amplitude converter, `outbuf` output buffer (used twice), `bias`
self-biased constant-gm reference, and the top `kazan_anode`. The event sequencer is
synthesisable SystemVerilog (`rtl/sequencer.sv`), mapped by Yosys to sky130_fd_sc_hd and
simulated from the kit's transistor-level cell netlists in every channel bench.

## Results

RESULTS_TABLE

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
Yosys (with read_slang), ngspice, Python 3 and the SKY130 kit under `PDK_ROOT`.

## Layout of the repository

- `cells/` block netlists (hand-written SPICE) and the channel top.
- `rtl/` the event sequencer; `scripts/` its synthesis script and the SPICE writer for the mapped
  netlist.
- `benches/` plain ngspice decks and the fixtures they include; `measure/` the measurements that
  the benches' post scripts make from the waveforms, tested in `tests/`.
- `signoff/` the configuration, the locked limits (copied unchanged) and the pending list.
- `doc/` the design review table, the design failures met, and the datasheet notes.
