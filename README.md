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
Written by `make results` from `signoff run signoff/seicycle.toml` (signoff 1.6c) on commit 80ef140, 2026-12-23, verdict SIGNOFF OPEN. Mismatch rows give the range of their samples or the bounds of their statistic, and Worst is the figure that was judged. Every figure comes from the schematic with estimated wire loads, a dash marks a corner that the row does not take, and the rows that were not measured are on the pending list.

| Row | Limit | Worst | tt | ss | ss_hot | ff | From | Status |
|---|---|---|---|---|---|---|---|---|
| levels | at most 2 | 1 LSB | 0.8 | 1 | 0 | 1 | schematic | met on the schematic |
| sine | at least 56 | 61.36 dB | 61.36 | - | - | - | schematic | met on the schematic |
| residue | at most 0.5 | 0.056576 LSB | 0.03917 | 0.01911 | 0.03738 | 0.05658 | schematic | met on the schematic |
| gain | at most 0.15 | 0.033036 % | 0.0005179 to 0.03304 (20 samples) | - | - | - | schematic | met on the schematic |
| saving | at most 80 | 55.776 % | 55.78 | - | - | - | schematic | met on the schematic |
| supply | at most 0.7 | 0.20643 mA | 0.2064 | - | - | - | schematic | met on the schematic |
| sndr | at least 56 | dB | not run | not run | not run | not run | none | not measured |
| sfdr | at least 65 | dB | not run | not run | not run | not run | none | not measured |
| sndr_stretch | at least 59 | dB | not run | not run | not run | not run | none | not measured (stretch) |
| noise | at most 250 | uV | not run | not run | not run | not run | none | not measured (stretch) |
| agreement | at most 1 | LSB | not run | not run | not run | not run | none | not measured |
| sha_dm_margin | at least 60 | 84.277 deg | 84.9 | 86.25 | 86.72 | 84.28 | schematic | met on the schematic |
| sha_cm_margin | at least 45 | 98.281 deg | 98.49 | 99.99 | 99.64 | 98.28 | schematic | met on the schematic |
| mdac_dm_margin | at least 60 | 78.315 deg | 79.75 | 80.79 | 78.36 | 78.32 | schematic | met on the schematic |
| mdac_cm_margin | at least 45 | 68.246 deg | 74.78 | 81.06 | 76.12 | 68.25 | schematic | met on the schematic |
| logic_failures | at most 0 |  | not run | - | - | - | none | not measured |
| logic_checks | at least 1024 |  | not run | - | - | - | none | not measured |
| reset_unknowns | at most 0 |  | not run | - | - | - | none | not measured |
| setup_slack | at least 0 | ns | not run | - | - | - | none | not measured |
| hold_slack | at least 0 | ns | not run | - | - | - | none | not measured |
| route_violations | at most 0 |  | not run | - | - | - | none | not measured |
| derate | at least 5 | % | not run | - | - | - | none | not measured |
| sha_error | at most 0.06 | 0.0294 % | 0.0208 | 0.01908 | 0.02925 | 0.0294 | schematic | met on the schematic |
| sha_track_sfdr | at least 72 | 96.68 dB | 111.3 | 101.6 | 96.68 | 111 | schematic | met on the schematic |
| restart_sha | at most 30 | 23.079 ns | 18.89 | 22.02 | 23.08 | 21.88 | schematic | met on the schematic |
| restart_mdac | at most 30 | 38.244 ns | 27.73 | 27.04 | 30.53 | 38.24 | schematic | missed on the schematic |
| sel_margin | at least 1 | 4.707 ns | 5.918 | 7.334 | 7.379 | 4.707 | schematic | met on the schematic |
| digit_margin | at least 1 | 3.702 ns | 4.534 | 5.251 | 5.348 | 3.702 | schematic | met on the schematic |
| decode | at most 0 | 0 | 0 | 0 | 0 | 0 | schematic | met on the schematic |
| loop_offset | at least -20, at most 20 | 29.972 mV | -27.58 to 29.97 (3sigma of 20 samples) | - | - | - | schematic | missed on the schematic |
| comparator_offset | at least -40, at most 40 | -25.527 mV | -25.53 to 23.88 (3sigma of 20 samples) | - | - | - | schematic | met on the schematic |
| comparator_delay | at most 1.5 | 0.865 ns | 0.5374 | 0.865 | 0.7632 | 0.4206 | schematic | met on the schematic |
| clock_gap | at least 2 | 3.53 ns | 4.341 | 5.346 | 5.32 | 3.53 | schematic | met on the schematic |
| clock_gap_max | at most 8 | 5.3764 ns | 4.342 | 5.376 | 5.338 | 3.537 | schematic | met on the schematic |
| clock_early | at least 1.5 | 1.7518 ns | 2.137 | 2.574 | 2.591 | 1.752 | schematic | met on the schematic |
| clock_early_max | at most 3 | 2.686 ns | 2.146 | 2.594 | 2.686 | 1.768 | schematic | met on the schematic |
| ckcmp_lead | at least 0.5 | 0.969 ns | 1.173 | 1.457 | 1.53 | 0.969 | schematic | met on the schematic |
<!-- results end -->

The noise row has no figure in this run: its bench stopped on its own check that the integrated noise has converged (the top decade held 2.45 % of one term against 2 %). The design notes give the single-bench estimates.

## Use

```
make sim CORNER=ss VDD=1.62 TEMP=-40   # the 16-level whole-converter bench at one point; prints the codes
make test                              # the measurement tests, then signoff run on each configuration in signoff/
```

`make test` took 1244 s on 8 cores in a fresh clone of commit 80ef140 (CI aims at 30 minutes). `make mc SEED=1` runs one mismatch sample of the MDAC gain and comparator offset benches. After a `signoff run`, `make results` writes the table above and `make datasheet` plots the curves of doc/datasheet.rst from it. Each target sets up what it needs on a fresh machine: the Python environment in `.venv` and the Verilator build of the logic for ngspice's d_cosim.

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
