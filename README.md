# seicycle

seicycle is a 10-bit, 200 kS/s fully differential cyclic ADC, delivered as hard IP for SKY130 at 1.8 V. It digitizes MEMS and image-sensor readout channels. An input sample-and-hold (SHA) and one 1.5-bit MDAC recycle the residue ten times per sample, two StrongARM comparators give a redundant digit in each 2 MHz cycle, and the logic corrects the digits into the code. Each OTA's bias is cut while its own stage samples and restored in a fixed order through current-delay cells, which halves the OTAs' average current.

```
 VINP/VINN ──► SHA ──── held value ────► MDAC ──── residue ───┐
                ▲  (sha_core, sha_ota)    │  (mdac_core,       │
                │                         │   mdac_ota) ◄── VREFP VCM VREFN
                └──────── residue ────────┼───────────────────┘
                                          ▼            ▲
                        sub-ADC (2 comparators, ladder) │ dac_decode
                                          │ CMP_HI, CMP_LO
   CLK ──► clockgen ──► phases            ▼
   IBIAS ─► bias_gen ──► switched bias   logic (sequencer, correction) ──► CODE[9:0], VALID
```

## Results

<!-- results begin -->
The table is written by `make results` from the last `signoff run`; see doc/design_notes.rst for the figures of single benches.
<!-- results end -->

## Use

```
make sim CORNER=ss VDD=1.62 TEMP=-40   # the 16-level whole-converter bench at one point; prints the codes
make test                              # the measurement tests, then signoff run on each configuration in signoff/
```

`make mc SEED=1` runs one mismatch sample of the MDAC gain and comparator offset benches. After a `signoff run`, `make results` writes the table above and `make datasheet` plots the curves of doc/datasheet.rst from it. Each target sets up what it needs on a fresh machine: the Python environment in `.venv` and the Verilator build of the logic for ngspice's d_cosim.

The project needs these tools on the machine: ngspice 45 with d_cosim and vlnggen, Verilator, Icarus Verilog, the SKY130 PDK under `PDK_ROOT`, Python 3.11, and `signoff`, the sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file: the leaves and the parents that wire them |
| `rtl/` | the sequencer and digit correction in SystemVerilog, and the d_cosim wrapper |
| `benches/` | ngspice decks, one for each row of the specification and of the project |
| `python/seicycle/` | measurement code run after the whole-converter benches |
| `tests/` | measurement tests; `tests/cases/` holds generated inputs with their generator |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `doc/` | design notes, the design review table and the datasheet |
