# seicycle

seicycle is a 10-bit, 200 kS/s fully differential cyclic ADC, delivered as hard IP for SKY130 at 1.8 V. You use it to digitize MEMS and image-sensor readout channels. An input sample-and-hold (SHA) and one 1.5-bit MDAC recycle the residue ten times per sample, two StrongARM comparators give a redundant digit in each 2 MHz cycle, and the logic corrects the digits into the code.

Each OTA's bias is cut while its own stage samples, and its branches restart in a fixed order through current-delay cells at the start of the stage's active phase. Nodes that would drift while cut are held at replica levels (the MDAC's first-stage outputs and common-mode control node, the SHA's common-mode feedback node and folding nodes). Every branch of the SHA OTA is cut, its 40 uA tail included. The MDAC OTA's 30 uA input tail is not cut: while the MDAC samples, it is steered into a dummy diode near the fold level, because an attempt to cut it lost the converter's function in one of 20 mismatch draws (see the design notes). Against a copy of the same core with its bias left on, the SHA OTA draws 49.1 % and the MDAC OTA 58.8 % of the always-on current at tt, 55.3 % for both (saving bench of the run in the results table).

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

The MDAC core (its 16 capacitor units and switch column) is drawn in Magic from the kit's generators. Every bench that contains it runs on its extracted netlist, and the other blocks are still schematics with estimated wire loads.

## Results

<!-- results begin -->
Written by `make results` from `signoff run signoff/seicycle.toml` (signoff 1.6c) on commit 5b60fd9, 2026-12-23, verdict SIGNOFF OPEN. Mismatch rows give the range of their samples or the bounds of their statistic, and Worst is the figure that was judged. Each bench with the MDAC core in it ran on its extracted netlist, with the other blocks' schematics and estimated wire loads. From says extracted where the core's own sign-off (signoff/mdac_core.toml) judged the same figures on the extracted core alone, model, logic or flow for the rows of the model, the logic bench and the OpenROAD flow, and otherwise the netlist kind that signoff reports. A dash marks a corner that the row does not take, and the rows that were not measured are on the pending list.

| Row | Limit | Worst | tt | ss | ss_hot | ff | From | Status |
|---|---|---|---|---|---|---|---|---|
| levels | at most 2 | 0.8 LSB | 0.8 | 0.8 | 0 | 0 | schematic | met on the schematic |
| sine | at least 56 | 61.36 dB | 61.36 | - | - | - | schematic | met on the schematic |
| residue | at most 0.5 | 0.042325 LSB | 0.03021 | 0.01502 | 0.0343 | 0.04233 | extracted | met on the schematic |
| gain | at most 0.15 | 0.037453 % | 0.0008402 to 0.03745 (20 samples) | - | - | - | schematic | met on the schematic |
| saving | at most 80 | 55.344 % | 55.34 | - | - | - | schematic | met on the schematic |
| supply | at most 0.7 | 0.23044 mA | 0.2304 | - | - | - | schematic | met on the schematic |
| sndr | at least 56 | 56.9 dB | 57.47 | 58.16 | 57.45 | 56.9 | model | met on the schematic |
| sfdr | at least 65 | 72.28 dB | 74.19 | 74 | 72.87 | 72.28 | model | met on the schematic |
| sndr_stretch | at least 59 | 56.9 dB | 57.47 | 58.16 | 57.45 | 56.9 | model | missed on the schematic (stretch) |
| noise | at most 250 | 325.06 uV | 276.5 | 223.3 | 273.3 | 325.1 | schematic | missed on the schematic (stretch) |
| agreement | at most 1 | 1 LSB | 0 | 1 | 0 | 1 | schematic | met on the schematic |
| sha_dm_margin | at least 60 | 84.191 deg | 84.82 | 86.18 | 86.64 | 84.19 | schematic | met on the schematic |
| sha_cm_margin | at least 45 | 96.192 deg | 97.03 | 98.84 | 98.22 | 96.19 | schematic | met on the schematic |
| mdac_dm_margin | at least 60 | 77.692 deg | 79.25 | 80.06 | 77.69 | 77.83 | schematic | met on the schematic |
| mdac_cm_margin | at least 45 | 68.188 deg | 74.46 | 80.59 | 75.67 | 68.19 | schematic | met on the schematic |
| logic_failures | at most 0 | 0 | 0 | - | - | - | logic | met |
| logic_checks | at least 1024 | 3411 | 3411 | - | - | - | logic | met |
| reset_unknowns | at most 0 | 0 | 0 | - | - | - | logic | met |
| setup_slack | at least 0 | 148.77 ns | 148.8 | - | - | - | flow | met |
| hold_slack | at least 0 | 0.1118 ns | 0.1118 | - | - | - | flow | met |
| route_violations | at most 0 | 0 | 0 | - | - | - | flow | met |
| derate | at least 5 | 5 % | 5 | - | - | - | flow | met |
| sha_error | at most 0.06 | 0.032517 % | 0.02043 | 0.01837 | 0.028 | 0.03252 | schematic | met on the schematic |
| sha_track_sfdr | at least 72 | 97.75 dB | 111.5 | 102.2 | 97.75 | 105.4 | schematic | met on the schematic |
| restart_sha | at most 30 | 27.67 ns | 27.67 | 22.85 | 24.07 | 20.84 | schematic | met on the schematic |
| restart_mdac | at most 30 | 42.5 ns | 31.25 | 29.7 | 42.5 | 29.24 | schematic | missed on the schematic |
| sel_margin | at least 1 | 4.725 ns | 5.919 | 7.248 | 7.361 | 4.725 | schematic | met on the schematic |
| digit_margin | at least 1 | 3.658 ns | 4.463 | 5.347 | 5.37 | 3.658 | schematic | met on the schematic |
| decode | at most 0 | 0 | 0 | 0 | 0 | 0 | schematic | met on the schematic |
| loop_offset | at least -20, at most 20 | -27.604 mV | -27.6 to 19.55 (3sigma of 20 samples) | - | - | - | schematic | missed on the schematic |
| comparator_offset | at least -40, at most 40 | -25.527 mV | -25.53 to 23.88 (3sigma of 20 samples) | - | - | - | schematic | met on the schematic |
| comparator_delay | at most 1.5 | 0.865 ns | 0.5374 | 0.865 | 0.7632 | 0.4206 | schematic | met on the schematic |
| clock_gap | at least 2 | 3.53 ns | 4.341 | 5.346 | 5.32 | 3.53 | schematic | met on the schematic |
| clock_gap_max | at most 8 | 5.3764 ns | 4.342 | 5.376 | 5.338 | 3.537 | schematic | met on the schematic |
| clock_early | at least 1.5 | 1.7518 ns | 2.137 | 2.574 | 2.591 | 1.752 | schematic | met on the schematic |
| clock_early_max | at most 3 | 2.686 ns | 2.146 | 2.594 | 2.686 | 1.768 | schematic | met on the schematic |
| ckcmp_lead | at least 0.5 | 0.969 ns | 1.173 | 1.457 | 1.53 | 0.969 | schematic | met on the schematic |
| saving_sha | at most 80 | 49.069 % | 49.07 | - | - | - | schematic | met on the schematic |
| saving_mdac | at most 80 | 58.799 % | 58.8 | - | - | - | schematic | met on the schematic |
| power_up | at most 2 | 0 LSB | 0 | 0 | 0 | 0 | schematic | met on the schematic |
| coupling | at most 0.25 | 0 fF | 0 | 0 | 0 | 0 | configured | met |
<!-- results end -->

The model rows come from a real-number model of the converter in SystemVerilog, whose block parameters the model bench simulates at each corner (the MDAC core extracted), with the MDAC gain and the loop offset at 3 sigma of five mismatch samples in both signs and the thermal noise estimated from .noise. Both stretch rows are missed and gate nothing: the noise estimate from .noise at tt, ss_hot and ff, and the model's SNDR of 59 dB at every corner, which that noise limits. restart_mdac and loop_offset are missed and out of reach after three recorded attempts each (doc/attempts), and stay on the pending list with their figures. Beyond the locked corners, the crossing table in the design notes lists where the restart rows miss, and the pending list notes those points with their figures.

## Use

You need these tools on the machine: ngspice 45 with d_cosim and vlnggen, Verilator, Icarus Verilog, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), OpenROAD and Yosys with the OpenROAD flow scripts under `FLOW_HOME`, the SKY130 PDK under `PDK_ROOT`, Python 3.11, and `signoff`, the sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, with its reason.

```
make test                              # the measurement tests, make mc, then signoff run on each configuration in signoff/
make sim CORNER=ss VDD=1.62 TEMP=-40   # the 16-level whole-converter bench at one point; prints the codes
make mc SEED=1                         # three mismatch samples of the MDAC gain and comparator offset benches, each printed
make layout                            # the MDAC core's GDS from layout/mdac_core.tcl
make extract                           # DRC, LVS and the residue row on the extracted MDAC core
make model CORNER=ss                   # block simulations at one corner, then the model; prints its parameters and figures
make linearity                         # code histogram, DNL, INL and a long spectrum from the model, into doc/linearity (outside CI)
make logic                             # the logic bench and reset test in Icarus, around the model
make pnr                               # the logic through the stock OpenROAD flow, slow and fast corners, 5 % derate
make gatesim                           # the logic bench on the routed netlist of the last make pnr
make crossings                         # each block's shortest bench at the crossings of the ranges (outside CI)
make results                           # the table above, from the last signoff run
make datasheet                         # doc/datasheet.rst and its figures, from the last signoff run and make linearity
```

`make test` took 3041 s on 8 cores in a fresh clone of commit b4e383a with an empty HOME, run by `.ci/run`, and 3800 s on commit 5b60fd9, whose run shared the cores with four other make targets and gave the same table. CI aims at 30 minutes and takes about 50: the model and agreement benches and the model fault add their block simulations at every corner (see the design notes). Each target sets up what it needs on a fresh machine: the Python environment in `.venv` and the Verilator build of the logic for ngspice's d_cosim. You can change the mismatch run with `SAMPLES=N` (two or more).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file: the leaves and the parents that wire them |
| `layout/` | the Magic Tcl script of the MDAC core and its plotting script |
| `rtl/` | the sequencer and digit correction in SystemVerilog, and the d_cosim wrapper |
| `model/` | the real-number model of the analog core in SystemVerilog, and its run harness |
| `flow/` | the OpenROAD flow settings and timing constraints of the logic |
| `benches/` | ngspice decks, one for each row of the specification and of the project, and the fixtures they share |
| `python/seicycle/` | measurement code, and the command benches of the model, the logic and the flow |
| `tests/` | measurement tests; `tests/cases/` holds inputs written for them, `tests/faults/` the planted faults |
| `signoff/` | the locked limits, the project's configurations and the pending list |
| `doc/` | design notes, the design review table and the datasheet |
