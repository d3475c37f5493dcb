Design notes
============

The figures in these notes are simulated on the schematic with estimated wire
loads, except where a bench holds the MDAC core: since the core was drawn, every
such bench runs on its extracted netlist. Each figure comes from a ``signoff sim`` run of a single bench unless its
line names the whole ``signoff run``, and you find the command that made each
figure next to it. For each block you also find how it was sized and every
failure met on the way, with its cause and fix.

Some runs below name commits (fce1c6c, e8c2705, 3daa549, bcc090c, d08436a,
f019773, 98e614f, 746eb26, aff5e2d) of a line of work whose history was not kept:
its final content was committed as one change, commit 1449e48, so those commits
are not in the repository's history. A figure that names one of them was made on
that commit's content, which was then changed further; the figures that describe
the design as it stands name commits that you can check out.

How the figures are made
------------------------

Every bench is a plain ngspice deck in ``benches/``. You run one at one corner of
the locked configuration with ``signoff sim signoff/seicycle.toml BENCH --corner C``,
and you add ``--samples N`` to run mismatch samples where a row has them.

The whole-converter benches (levels, sine, supply) load the logic as a Verilator
build in d_cosim, which you make with ``make cosim``. They write their waveforms
with ``wrdata``, and ``python -m seicycle.post`` reads from them the codes at each
VALID pulse, the input at each sample and the edge margins.

Estimated wire loads
--------------------

Each parent carries a capacitor to VSS on each long net, named ``Cw_NET``. Its
value is 0.1 fF for each micrometre of the route that a compact floorplan needs,
which covers first and second metal over substrate with some neighbour coupling.

The floorplans assumed are a 170 um by 80 um MDAC, an SHA with its two 22 um
sampling capacitors beside the OTA, and a sub-ADC of two 15 um by 12 um
comparators next to the ladder. The MDAC holds the 6 by 6 capacitor array with
its dummy ring, a switch column beside it and the OTA next to that. In
``seicycle_analog`` the phase lines run 300 um across the core (30 fF), the held
value and the residue 150 um (15 fF), the digits 100 um (10 fF) and the enable
lines 200 um (20 fF). The leaves carry no wire loads, so once you draw a block,
only the parent's estimates have to go.

When the MDAC core was drawn, the mdac parent lost the estimates of the routes
that now lie inside the core and come from its extracted netlist: the references
and the reference selects along the switch column (VREFP, VREFN, DP to DMB), the
phases to the switches (PH1 to PH2B), the held value from the block's edge to the
sampling switches, and 80 um of VCM. What stays is the part outside the core,
from its edge to the OTA: the summing nodes (6 fF), the residue (12 fF) and 40 um
of VCM and VCMI_MDAC (4 fF each). The bias, enable and hold lines across the OTA
stay as they were, since the OTA is not drawn.

Simulation time
---------------

The first whole-converter run had about 645 transistors and took 19 s of CPU for
each microsecond of simulated time, so the 16-level bench would have taken
27 minutes. Three changes brought it to 10 minutes at tt:

* Devices built of N equal unit fingers are one kit device with ``nf=N``. The kit's
  models bin on the width of one finger, so such a device carries exactly the
  current of N repeated units (checked at 5.326 uA against 8 x 0.6658 uA), and its
  mismatch scales with the total area. This took the SHA OTA from 108 device lines
  to 40 and the MDAC OTA from 91 to 49, and no block's figure moved.
* The KLU solver is about a fifth faster on this matrix. It breaks ``.noise``, so
  it is set only in the whole-converter fixture.
* Steps of up to 5 ns are allowed between clock edges (``.tran 1n T 0 5n``),
  because ngspice otherwise caps the step at the 1 ns print step.

Blocks
------

Clock generator
~~~~~~~~~~~~~~~

Non-overlapping phases come from a cross-coupled pair of NOR stages. The lead of
the early phases and the comparator clock delay are poly-and-MIM RC delays sensed
by LVT inverters, because their corner spread is smaller than that of a gate
chain. Failures met:

* The early lead spread from 1.9 ns (ff) to 4.0 ns (ss) when a standard inverter
  sensed the slow RC ramp, which added about 1 ns at ss, 1.62 V, -40 C. LVT
  inverters now sense the ramp, and the second delay's resistor is 7 % longer.
* The complements were 0.35 ns late at ss. The output PMOS is now 2.5 times the
  NMOS, with a smaller first stage on the true line.

Comparator and ladder
~~~~~~~~~~~~~~~~~~~~~

The comparator is a StrongARM with two input pairs and an SR latch, reset by
RST_N. The ladder taps carry 1 pF each, because one clock edge pulled the bare
taps down by 170 mV and the two comparators then saw different common modes.

At the default tolerance the trapezoidal integrator flipped a latch that had
already resolved, which moved the trip point by about 50 mV. Both comparator
benches therefore run with ``method=gear reltol=1e-4``. A 10 ps maximum step gave
the same delays within 10 ps. The offset bench finds the trip point by bisection
(ten decisions at 2 MHz), because a 120-cycle ramp took four minutes a sample.

SHA
~~~

The SHA is a flip-around stage on a PMOS-input folded cascode, with a capacitive
CMFB whose control node is held at SHA_VCMREF while the OTA is cut. The input
switches are bootstrapped. Failures met:

* The held gain was 0.3 and the outputs ran to 1.6 V, because the floating CMFB
  node supplied the channel charge of the CMFB sinks at restart. The outputs now
  stay at VCM and the CMFB node at SHA_VCMREF until EN2.
* The bias lines were kicked by 0.1 to 0.6 V at restart and took 200 ns to
  recover, because the long current sources had source-side switches. The
  switches are now drain-side and the switched sources short (L = 0.5 um). The VBP
  and VBN replicas are two units wide, and the cascode lines carry 4 pF.
* A sign-dependent error of 2 mV came from the floating folding and cascode
  nodes, which carried the last held value into the pair's gate charge. These
  nodes are now equalized in phi2.
* EN2 had almost no delay, because charge waiting above the current source of the
  delay cell dumped into its node. The source now sits next to the node.
* The benches read the held value inside the MDAC's bottom-plate edge, which gave
  0.15 % of error and outliers. They now read it 0.5 ns before PH1E falls.

The first offset run (``signoff sim signoff/seicycle.toml offset --corner tt``,
20 samples) gave 4 mV of sigma for the SHA's input-referred offset, against the
2 mV that the 20 mV loop budget leaves it. Each device group's share was taken
from its own offset sensitivity and checked against a 40-sample run of the OTA
alone (3.73 mV). The input pair, the CMFB sinks, the sinks released with the tail
and the loads gave about 2 mV each. The sinks ran in weak inversion with more gm
than the pair.

The pair is now W = 120 um in 12 fingers. Every sink has 0.15 V of source
degeneration, the loads and tail have 0.05 V, and each bias_gen replica carries
the same resistor. The four groups now give 1.16, 0.40, 0.40 and 0.81 mV,
1.52 mV in all, and the offset bench gives 1.68 mV of sigma on seeds 1 to 20
(1.17 mV with ``--seed 2``). Failures met on the way:

* With degenerated sources cut only at the drain, the source node stepped by
  0.2 V at restart, the VBN line jumped by 220 mV and the restart took 38 ns.
  Each cut source now also has a switch on its source side, with a hold capacitor
  on the source.
* Replica sources on the kicked SHA_VBP line let VBN and SHA_VCMREF drift. A
  100 ns filter only spread the kicks into a drift over the hold phase, so the
  replicas of the other lines now run from SHA_VBPF, a 1 us low-pass copy of
  SHA_VBP.
* The CMFB branch restarted in 33 to 59 ns, because the outputs and the CMFB node
  were released with a charge step while the tail was still starting. A local
  L = 2 um inverter in the OTA now releases them 2.1 to 3.4 ns after EN2, through
  shorts sized for equal NMOS and PMOS charge. This delay is a gate delay, not a
  current-delay cell. The common-mode loop's crossover is now 3.4 to 4.3 MHz (it
  was about 20 MHz), with at least 98 degrees of margin.
* Wider PMOS series switches took the restart to 47 to 87 ns, whether or not the
  replicas were matched. The switches stay 3 um wide per unit.
* A weak pull-down on the folding nodes while cut drew charge from the outputs in
  the non-overlap gap, so it was dropped.

At ss_hot (65.7 dB) and ff (69.6 dB) the OTA's gain at the edges of the swing
stays below the 70 dB that the architecture asks for. No row holds this gain, and
sha.error_pct is 0.029 % at both corners. Three attempts on copies did not reach
it without losing the restart row:

* Cascodes at L = 2 um gave 66.7 to 68.4 dB at ss_hot, but 57 to 85 ns of
  restart from cascode-gate kicks.
* Less PMOS degeneration gave 66.5 to 67.1 dB, but the CMFB branch took 34.7 ns
  at ff.
* A W = 80 um pair gave 65.9 and 70.3 dB, but 0.125 % of SHA error at ss.

The limit is the top of the stack at 1.62 V, with 0.05 V above saturation on the
load and the cascode.

The figures after these changes come from ``signoff sim signoff/seicycle.toml
loop_sha sha restart_sha --corner tt,ss,ss_hot,ff`` and ``signoff sim
signoff/seicycle.toml sha_track --corner tt,ss_hot``:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_hot
     - ff
   * - loop_sha.dm_pm_deg
     - 84.9
     - 86.3
     - 86.7
     - 84.3
   * - loop_sha.cm_pm_deg
     - 98.5
     - 100.0
     - 99.6
     - 98.3
   * - loop_sha.dm_gain_db
     - 72.2
     - 73.5
     - 65.7
     - 69.6
   * - sha.error_pct
     - 0.0208
     - 0.0191
     - 0.0293
     - 0.0294
   * - restart_sha.time_ns
     - 18.9
     - 22.0
     - 23.1
     - 21.9
   * - sha_track.sfdr_db
     - 111.3
     - not run
     - 96.7
     - not run

The noise bench found VCMI_SHA at 0.902 V at ff, close to mid-rail, which the
architecture asks the input common modes to keep away from. The sha bench now
prints it as ``sha.vcmi_sha_v``: 0.28 V at ss and 0.92 V at ff. The bottom-plate
switches to VCMI_SHA are single NMOS devices, which keep at least 1.06 V of gate
drive at ff, and the SHA error row is met at ff and at every crossing.

The kit's generators draw res_high_po only at 0.35, 0.69, 1.41, 2.85 and
5.73 um and MIM capacitors of 2 to 30 um a side. The SHA's resistors of 8, 4, 2
and 1 um width are now 5.73, 2.85 and 1.41 um wide with their lengths rescaled to
the same resistance at tt, the 44.6 um bias-line capacitors are four 22.2 um units
each, and the 1.8 um delay capacitor of EN2 is a 2 um unit (10 fF). A scan of
every device line in spice/ against the kit's ranges finds none outside them.

Once the block benches loaded the SHA with its real next stages (the MDAC's
sampling network and the comparators) and the parents' wire loads, and the
crossings were run, the SHA failed in two ways:

* The held value's error reached 0.171 % at ss_1v98_cold and 0.381 % at
  ss_rc_low, growing with the step from the previous held value, not with the
  value itself (+0.45 V after -0.6 V gave 0.30 %, +0.6 V after -0.3 V 0.16 %).
  While the OTA is cut, the tail node floats and the input pair charges both
  folding nodes up to the tail level, 1.2 to 1.5 V. There the NMOS equalizer
  across the folding nodes has only 0.42 to 0.5 V of gate drive at ss and -40 C
  and is off, so FOLDP and FOLDN kept 13 to 67 mV of the last held value, which
  the pair's gate charge carried into the next sample. A PMOS equalizer (XEQFP)
  now sits beside the NMOS one. The error is 0.0326 % at ss_rc_low and 0.0137 %
  at ss_1v98_cold, and the locked corners did not move.
* The restart took 31.1 ns at ff, 38 to 41 ns at the cold crossings and 37 ns at
  ss_rc_low. Every branch settled within 1 % by 16 to 24 ns except the CMFB
  sinks. After REL the CMFB node sat 6 to 9 mV from its final value and the
  common-mode loop, whose sinks are degenerated by 0.15 V, needed about 100 ns to
  pull it in. At 1.98 V the folding nodes float highest while cut, so when the
  sinks restart their drains step down by more than a volt and kick SHA_VCMREF,
  where the CMFB node is held, by about 11 mV. At R low and 1.62 V the tail runs
  in triode (69 mV across it) because the summing nodes hold about 50 mV above
  VCMI_SHA, so the CMFB node has to settle 5 to 11 mV below SHA_VCMREF.

The attempts on the restart, each at the corners that it was meant for
(``signoff sim benches/crossings.toml restart_sha --corner C``):

.. list-table:: restart_sha.time_ns (at most 30 ns)
   :header-rows: 1

   * - Attempt
     - tt
     - ss
     - ss_hot
     - ff
     - ss_1v98_cold
     - ff_1v62_cold
     - ss_rc_low
     - ss_hot_rc_low
   * - 1. VCMI_SHA's resistor drop 0.25 to 0.30 V (XSHA_R6 l = 64), commit fce1c6c
     - -
     - -
     - -
     - 34.7
     - -
     - 31.6
     - 23.7
     - -
   * - 2. Attempt 1 with REL later (XDL1N L = 4), commit fce1c6c
     - -
     - -
     - -
     - 55.0
     - 42.7
     - 20.0
     - 23.7
     - -
   * - 3. A 0.28 V drop (XSHA_R6 l = 59), commit fce1c6c
     - -
     - -
     - -
     - 34.1
     - 40.2
     - 37.8
     - 23.7
     - -
   * - 4. SHA_VCMREF capacitor 1 to 4 pF, commit e8c2705
     - -
     - -
     - -
     - -
     - 44.8
     - 36.1
     - -
     - -
   * - 5. CMFB capacitors 100 to 150 fF, commit 3daa549
     - -
     - -
     - 24.3
     - 19.9
     - 32.3
     - 44.7
     - 48.6
     - 46.8
   * - 6. Folding nodes held at SHA_VCMREF while cut, commit 3daa549
     - 26.7
     - 23.4
     - 24.4
     - 21.2
     - 21.8
     - 44.8
     - 47.8
     - 54.0
   * - 7. Attempts 6 and 1 together, the hold on PH2, commit bcc090c
     - 20.3
     - 23.3
     - 24.4
     - 20.9
     - 21.8
     - 41.5
     - 52.0
     - 50.0
   * - 8. Attempt 7 with the hold on until EN1 (gate SHA_EN1B), kept
     - 27.7
     - 22.8
     - 24.1
     - 20.8
     - 20.8
     - see the crossing table
     - see the crossing table
     - see the crossing table
   * - Before the attempts: ff on commit 3daa549, the others on e8c2705
     - 20.1
     - 23.4
     - 24.3
     - 31.1
     - 38.0
     - 40.8
     - 37.1
     - 32.0

Attempts 1 to 3 ran on the design with the MDAC tail cut, which loads the SHA
differently at restart. Holding the folding nodes at SHA_VCMREF while cut
(XEQVP, XEQVN) removes the kick at 1.98 V, and the larger resistor drop gives the
tail its headroom back. With the hold on PH2 (attempt 7), the saving bench's
always-on copy, whose phases still run, had its folding nodes pulled toward
SHA_VCMREF in every sampling phase, and its SHA OTA drew 71.2 uA in place of
80 uA, so the hold now takes the OTA's own enable and is off in an OTA biased
always on (attempt 8, kept). The restart is then met at every
locked corner and at ss_1v98_cold. In the crossing table below (commit 1449e48)
only the CMFB sinks are late, every other branch being within 1 % by 13 to 24 ns:
the restart takes 53.5 to 66.9 ns at R and C low, 66.7 ns at ff with R and C high,
where the larger drop leaves the tail too little headroom, and 56.2 and 32.2 ns at
ff and 1.62 V. Against attempt 7, holding the folding nodes until EN1 costs the
ff and 1.62 V points 15 and 9 ns. Those crossings stay on the pending list with
their figures. The next step is a hold level for the CMFB node that follows the
tail's triode current at R low, in place of a single sink unit.

MDAC
~~~~

The MDAC is a 1.5-bit flip-around stage on a PMOS-input folded cascode followed
by an NMOS common-source stage, with 1.1 pF of Miller capacitance and a 3.3 kohm
nulling resistor. Cs and Cf are four 0.125 pF cap_mim_m3_1 units each on each
side, in a 4 by 4 common-centroid array. The CMFB senses through 100 fF MIM
capacitors that are discharged to VCM while the OTA is cut, and an NMOS error
pair drives the top sources. Failures met:

* A diode-loaded CMFB left 35 mV of output common-mode offset and restarted
  slowly, so it was replaced by the error amplifier.
* The OTA gain was 77 dB at ss_hot. The top sources and PMOS cascodes are now
  longer.
* A simple switched-capacitor CMFB on the first stage had the wrong sign through
  two inverting stages.
* LVT PMOS cut switches leaked enough at ff to pull the held control node by
  0.2 V while cut. The PMOS cut switches are now standard devices.
* Each released current source takes gate charge as its drain leaves the rail,
  which kicked the shared bias lines. Small capacitors from the enables now
  put the opposite charge back, which cut the restart at tt from 45 ns to 28 ns.
  They were first MIM capacitors of 0.7 to 1.7 um, which the kit cannot draw,
  and are now MOS capacitors of the same charge (XCK1 to XCK3), whose channel
  charge also follows the overdrive of the sources that they compensate.

That first cut restarted in 28.2 ns at tt but 48.1 ns at ss, 41.1 ns at ss_hot and
68.6 ns at ff (``signoff sim signoff/seicycle.toml restart_mdac --corner C``). The
causes found and their fixes were these:

* The hold on the common-mode control node was a single standard PMOS, nearly off
  at 0.83 V at ss cold, so the node sat 20 to 65 mV off. It is now an LVT
  transmission gate.
* With the tail cut, the pair's common source and the folding nodes floated to
  about 1.15 V and fell by 0.75 V at EN2. This dipped the first-stage outputs by
  45 mV and kicked MDAC_VBNC by 180 mV. The tail now stays on while cut, steered
  into a dummy diode, so the OTA draws 28.7 uA while cut (see below for the
  attempt to cut the tail).
* Kicks stored on the bypass capacitors of MDAC_VBNC and MDAC_VBPC drained through
  60 to 115 kohm and left 50 ns tails at ff. Each line now has 4 pF of its own.
* The MDAC_VCLAMP replica sat 7 to 13 mV above the settled first-stage output. Its
  driver unit is now 12 % wider.
* The output common mode settled 4 to 11 mV from VCM because of the release charge
  of the sense nodes, and the SHA's sampling kick pulled the outputs before
  release. The sense capacitors are now 0.3 pF and the reset switches twice as
  wide. A small capacitor from EN2 to the sense node returns the release
  charge, and the VBP compensation capacitor is half its first size. That
  capacitor was a 1.2 um MIM, which the kit cannot draw, and is now an LVT MOS
  dummy (XCKS) on the hold line, whose channel charge follows that of the switch.

The restart is now 27.7, 27.0, 30.5 and 38.2 ns (tt, ss, ss_hot, ff), so the row is
still missed at ss_hot and ff. At ff VCMI_SHA jumps by 36 to 60 mV at the start of
phi2 and takes more than 200 ns to recover. Through the SHA's sampling capacitors
it pulls the MDAC outputs, and this alone keeps the output drivers outside 1 %.
Holding VCMI_SHA stiff in a copy brought that branch to 29.7 ns, but the
common-mode branches then took 43.6 ns. At ff there is therefore also a
common-mode settling problem of its own.

The second review counted that 28.7 uA against the saving. The MDAC alone then
drew 59.3 % of its always-on current, and the SHA 49.3 %. One attempt was made to
cut the tail like every other branch. It was not kept:

* A series switch (W = 24 um, since the tail units have only 0.1 V of Vsd margin
  at ss) cut the tail while PH1 was high, through a new enable from bias_gen.
* While cut, the pair's common source was held at a follower replica of its level
  from VCMI_MDAC, with 1 pF on its line, until EN1. The folding nodes were not
  held, because holding them made the cascodes conduct from the clamped
  first-stage outputs.
* The tail restarted at PH1 falling into the dummy diode, and EN2 then steered the
  pair to the folding nodes with the output stage, as before.

With the tail cut, the saving bench gave 49.0 % for the SHA and 49.1 % for the
MDAC at tt, against 59.3 % for the MDAC before. The residue error was 0.182, 0.016,
0.035 and 0.067 LSB (tt, ss, ss_hot, ff), the gain error of 20 samples at tt at
most 0.062 % (0.033 % before), and the loop margins at tt 79.1 and 74.5 degrees.
The restart took 29.3, 40.5 and 38.7 ns (tt, ss_hot, ff) against 27.7, 30.5 and
38.2 ns before. The offset bench's 20 samples at tt then failed, however. In
sample 3 the MDAC's residue came out between -0.58 and +0.62 V for a held value of
0.3 mV, different in every amplify phase, so the OTA did not regulate after its
restart in that mismatch draw. The same three samples on the design with the tail
steered into the dummy diode gave -13.7 to +21.2 mV of loop offset (commit
d08436a). Cutting the tail thus lost the converter's function in one of 20
mismatch draws, and the steering was restored. These figures are from
``signoff sim signoff/seicycle.toml BENCH --corner C [--samples N]`` on the
content of commit e8c2705.

The tail therefore still runs while the MDAC samples. It is 30 uA (six 5 uA units),
steered into the dummy diode near the fold level, and it is the whole of the
OTA's current while cut.

With the tail cut, the gain bench's 20 samples at ss_hot had given 0.0003 to
0.093 % (commit e8c2705) and the levels bench at tt a fit error of 0.8 LSB, so
only the offset bench's mismatch draws showed the failure.

With the steering restored, the gain bench's 20 mismatch samples at ss_hot give
0.0020 to 0.037 % against the 0.15 % limit (``signoff sim signoff/seicycle.toml
gain --corner ss_hot --samples 20`` on commit f019773). On the design as it
stands, the same command gives 0.0015 to 0.041 % (commit 0931987, whose MDAC,
SHA and gain bench are those of commit 1449e48). The three offset samples
that failed with the tail cut give -13.7 to +21.2 mV again, and the restart at tt
takes 30.3 ns, so the pending restart_mdac row now also misses at tt by 0.3 ns.

The saving bench needed an always-on copy whose resets still run. The output
resets, the sense reset, the control hold and the first-stage clamps of mdac_ota
therefore take hold pins (MDAC_HOLD1, MDAC_HOLD2 and their complements), which
the product's parent wires to the enables. The copy in the bench ties the
enables on and drives the holds from its own bias generator's enables.

The MDAC's input-referred offset had 3.84 mV of sigma over 20 samples. Its
largest terms, from each device's sensitivity and the kit's matching figures,
were the input pair (2.8 mV each, LVT PMOS 30/0.5), the top sources (1.5 mV) and
the folding sinks (1.2 and 0.95 mV). Three attempts were made:

1. A 120/1 pair with L = 2 um sinks, top sources, diode loads and references gave
   2.40 mV. The restart went to 69 to 140 ns, however, and the common-mode margin
   at ff to 44.97 degrees. Only the pair was kept.
2. The 120/1 pair alone, with a matching VCMI_MDAC replica, gives 3.51 mV and
   holds the restart. It was kept.
3. The first attempt's first stage was tried with a doubled error amplifier
   (20 uA), the control hold kept until EN2, 2 pF on MDAC_VCMREF and references
   at three times the current. Over 10 samples it gave 1.92 mV against 2.77 mV
   for the kept design. It restarted in 25.3, 34.5, 22.5 and 60.0 ns, however,
   with a ringing common-mode loop at ff, and drew 30 uA more. It was not kept.

Standard-threshold PMOS would cut the offset, but its threshold reaches 1.1 to
1.3 V at ss cold, which pushes the error pair into triode. Longer sinks and top
sources double the gate capacitance that the common-mode loop and MDAC_VBN must
recharge. Degenerated sinks raise the impedance of MDAC_VBN (44 to 54 ns of
restart). The loop offset row stays missed.

The figures after these changes come from ``signoff sim signoff/seicycle.toml
BENCH --corner C``, with 20 gain samples at tt and 3 elsewhere, and 20 offset
samples at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ss_hot
     - ff
   * - restart_mdac.time_ns
     - 27.7
     - 27.0
     - 30.5
     - 38.2
   * - loop_mdac.dm_pm_deg
     - 79.7
     - 80.8
     - 78.4
     - 78.3
   * - loop_mdac.cm_pm_deg
     - 74.8
     - 81.1
     - 76.1
     - 68.2
   * - residue.error_lsb
     - 0.039
     - 0.019
     - 0.037
     - 0.057
   * - gain.error_pct, worst sample
     - 0.033
     - 0.033
     - 0.040
     - 0.033

The offset bench then gave a loop offset of -27.6 to +30.0 mV at 3 sigma, with
1.68 mV of sigma for the SHA and 3.51 mV for the MDAC. The gain bench caps its
step at 0.25 ns. Against 0.1 ns over three samples, this moved error_pct by at
most 0.0035 % at 2.3 times the speed. A 0.5 ns cap moved it by 0.0057 %, and a
2 ns cap by 0.021 %.

MDAC core layout
~~~~~~~~~~~~~~~~

``make layout`` runs layout/mdac_core.tcl in Magic, which places the kit's
generated devices (cap_mim_m3_1 and the transistors of spice/mdac_core.sp) and
wires them, and writes build/layout/mdac_core.gds. ``make extract`` judges the
drawn core alone with ``signoff run signoff/mdac_core.toml``.

* The core is 92.7 um by 72.3 um (6703 um2). The capacitors are 7.75 um MIM
  units in a 6 by 6 array: the 16 active units in the middle 4 by 4, and a ring of
  20 dummy units with their plates shorted and tied to VSS.
* Each side's four Cs and four Cf units fill two columns of the middle, in rows of
  S F, F S, F S, S F, so Cs and Cf share one centroid. The N side is the mirror
  image of the P side about the array's center line.
* The bottom-plate lines run in metal2 under each column's strip margin. Cs takes
  the inner line in the outer columns and the outer line in the inner columns, so
  both nets see the same wiring beside the top plates. The top plates rise to
  metal5, where the summing nodes run up and out of the array, away from the
  output lines.
* The switch column sits to the right of the array, one row of transmission gates
  for each switch of spice/mdac_core.sp. The summing-node switches sit above the
  array.
* Every port is labelled on metal in the top cell.

Magic's DRC, KLayout's DRC and netgen's LVS pass (44 devices and 24 ports
match). The extraction holds 453 fF of wiring capacitance and no wire resistance,
which signoff extracts only where a configuration asks for it. The residue bench on the
extracted core gives 0.018 to 0.069 LSB over the four corners (worst at ff)
(``make extract`` on commit d08436a, before the MDAC tail was cut). The extracted
netlist holds no capacitor between either summing node and either output, so the
coupling row reads 0 fF (``signoff sim signoff/seicycle.toml coupling``). The
planted layout fault, a bottom-plate via loop that stops one row short, leaves
four units floating and fails LVS.

Noise estimate
~~~~~~~~~~~~~~

ngspice has no periodic noise analysis. The noise bench therefore runs .noise on
a copy of each phase configuration, with its switches held at that phase's
levels: the SHA sampling VIN, the SHA holding into the MDAC's sampling
capacitors, and the MDAC amplifying into the SHA's sampling load. Each output is
integrated from 1 Hz to 10 THz and referred to the input. The hold phase is one
term, the SHA's hold noise and the MDAC's own sampling noise as the MDAC samples
them: the MDAC core runs from its extracted netlist, whose devices carry no
schematic names, so its switches cannot be summed one by one. The three
first-cycle terms add in power, and cycles 2 to 10 add a third of that, so the
estimate is the square root of 4/3 of the sum. The figures come from ``signoff
sim signoff/seicycle.toml noise --corner C`` on commit 183defa, with the
extracted MDAC core (uV rms, input-referred; an estimate from .noise):

.. list-table::
   :header-rows: 1

   * - Corner
     - SHA sampling
     - Hold phase
     - MDAC amplify
     - gamma SHA
     - gamma MDAC
     - Estimate
   * - tt
     - 85.9
     - 120.4
     - 188.3
     - 1.73
     - 4.61
     - 276.5
   * - ss
     - 71.3
     - 93.2
     - 153.8
     - 1.63
     - 4.19
     - 223.3
   * - ss_hot
     - 88.6
     - 116.9
     - 185.7
     - 1.72
     - 4.70
     - 273.3
   * - ff
     - 99.8
     - 144.8
     - 219.8
     - 1.91
     - 4.80
     - 325.1

The estimate misses the 250 uV stretch row at tt, ss_hot and ff and meets it at
ss; the row gates nothing, and the pending list notes the miss. The MDAC OTA's
excess noise factor is about 4.6, against the 1.5 that the budget assumed; its
fold sinks give most of the amplify term. The SHA's fell from 5.7 to 1.7 when its
sinks were degenerated.

An earlier table, on the schematic core before the sinks were degenerated, gave
340.8, 279.9, 336.7 and 391.3 uV (tt, ss, ss_hot, ff). Then the OTAs' excess
noise factor was about 5.5: in sha_ota the current sinks (XCMP, XCMN, XSBP,
XSBN) gave 73 % of the hold noise, because at tt each had a gm of 379 uS (gm/Id
19 at L = 0.5 um) against 306 uS for each input device, and in mdac_ota the fold
sinks (XMF1, XMF4, XML1, XML3) gave 70 % of the amplify noise, with twice the
input pair's gm. Flicker noise, integrated from 1 Hz, was about a third of both
OTA terms. To meet the row, you need MDAC sinks with a much lower gm/Id (longer
channels or source degeneration) and more flicker area.

The bench checks itself. A kit poly resistor makes 1.000 of 4kTR at every corner
(``noise.poly_noise_ratio``), and no SHA switch gives negative noise. The top decade
holds less than 2 % of each integral (0.75 to 1.02 % in the runs above), and
every operating point sits near VCM and balanced. Failures met:

* With all copies powered at once, the operating point did not converge. Now only
  the copy selected by a parameter is powered, and the control block steps it
  with ``alterparam`` and ``reset``. Selecting the copies with ``.if`` broke the
  kit's parameters.
* At ff the SHA-hold copy's operating point failed on the floating bootstrap
  nodes of the unpowered copies. The live outputs are given a ``.nodeset`` to VCM.
* The excess noise factor read 12 to 22 % high, because flicker noise still held
  half of the density near 1 MHz. The white level is now taken from three
  densities a decade apart.
* A ``.save`` line drops every .noise output vector, so the deck has no ``.save``
  line.
* The top decade held 1.6 % of the integral against a first limit of 1 %, and
  widening the band to 1 THz kept the same share per decade. This is gate-driver
  and source noise coupled onto the plates through junction capacitance, which a
  100 ps switch edge does not sample. The band was then stopped at 100 GHz, with a
  2 % limit on the top decade.
* In the whole sign-off run of commit 108b169 the top decade held 2.45 % of the
  SHA sampling term, and the bench stopped on its own check. The band now runs
  to 10 THz, where the top decade holds 1.04 % and the estimate at tt is 278.6 uV
  (``signoff sim signoff/seicycle.toml noise --corner tt``).
* On the extracted MDAC core the bench gave no figure, since it named the MDAC
  core's sampling switches to split the hold phase, and the extracted devices
  carry no schematic names. The hold phase is now one term.
* The SHA OTA's open-loop copy (the excess noise factor of the SHA) settled on a
  false operating point with SHA_VCMREF at -0.8 V, where the folding-node hold
  devices conduct, and its outputs 0.67 V off VCM. A ``.nodeset`` of that copy's
  reference and CMFB node near 0.85 V gives the right point (SHA_VCMREF 0.84 V at
  tt).

Whole converter
~~~~~~~~~~~~~~~

* The first levels run stepped the input one frame early, so level k was sampled
  in place of level k - 1. The steps now start at 9 us.
* The first saving bench ran a second copy of the core with bias_gen's phase inputs
  tied high. The MDAC then drew less with its bias left on than when switched,
  because its output resets and common-mode refresh are timed by the enables.
  These never ran, so its common mode wandered. The bench then took the
  always-on current as the settled active-phase current of the same OTA in the
  same run, which the second review found is not a real always-on copy (55.4 %
  against the bench's 55.8 %). The bench now holds two copies of the
  clock generator, bias generator and conversion loop, one with the OTAs'
  enables tied on and the MDAC's holds on their phases, each OTA on its own
  supply source (VDDA_SHA and VDDA_MDAC of seicycle_loop).
* The block benches used to copy the parents' wiring, and the SHA bench loaded
  the SHA with an ideal 0.2 pF. They now share one fixture that instantiates
  seicycle_analog, so each block sees its real next stage and every parent's
  wire loads. In the residue bench the near-threshold decisions then depended on
  the time step (0.0234 LSB with a 0.5 ns cap, 0.0326 LSB with 0.1 ns at tt),
  because the held value is still disturbed at the comparator's decision. The
  bench reads the digit from CMP_HI and CMP_LO and applies it, so the error stays
  that of the residue.
* With the block benches on the fixture, the gain bench took the digit from the
  comparators. In the sign-off run of commit 98e614f every one of the 20 samples
  at tt gave d = +1 at +0.1 V and d = -1 at -0.1 V, so the reference path entered
  the gain, and sample 3 read 0.175 % against the 0.15 % limit. At +-0.05 V two of
  three samples still flipped. The comparators decide just after PH1E falls, when
  the MDAC's sampling edge has disturbed the held value, so their decisions sit up
  to 100 mV inside the thresholds, which the redundancy absorbs. The gain bench
  now holds the digit at d = 0 through 10 ohm on the comparator outputs, as the
  bench before the fixture did.
* The power-up bench ramps VDD, the references and IBIAS from 0 in 10 us and
  releases RST_N at 11 us. At tt the first VALID came at 22.05 us with code 939,
  the same code as three frames later.
* The first offset run left the bench's VSS net floating, which held every low
  node of the clock generator at 1.3 V. The bench now ties VSS to ground.

Model, logic and flow
---------------------

Model
~~~~~

``model/seicycle_model.sv`` is a real-number model of the analog core in
SystemVerilog, run in Icarus with the real logic (``rtl/seicycle_logic.sv``)
through CMP_HI, CMP_LO and SEL_IN. At CLK falling the comparators decide on the
held value and the MDAC samples it. At CLK rising the MDAC forms

   r' = (1 - s) ((1 + a) (x + n_amp) - a d Vref) + o_mdac

and the SHA takes r' (or VIN while SEL_IN is high), held = g (r' + n_sample) +
o_sha + n_hold. The noise terms are normal deviates from a fixed seed, with the
rms values of the noise bench, so they are an estimate from .noise.

The ``model`` bench is a command bench (``python -m seicycle.model model``) that
simulates the blocks at its corner through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST`` (the MDAC core as extracted), three ngspice runs at a time,
one thread each, and takes the parameters from them:

.. list-table::
   :header-rows: 1

   * - Parameter
     - From
   * - g, o_sha
     - least-squares line through the six held values of the ``sha`` bench, read at the MDAC's sampling edge
   * - 1 + a, o_mdac
     - ``gain`` bench, two inputs at +-0.1 V with d = 0, read at phi2e falling
   * - s
     - ``residue`` bench, the gain of a line through its eight residues 200 ns after the restart, against 1 + a
   * - trip points
     - ``cmp_offset`` bench, the upper comparator's trip point; the lower one is the same cell with its taps swapped and takes the same offset
   * - n_sample, n_hold, n_amp
     - ``noise`` bench: the SHA sampling, hold-phase and MDAC amplify terms

The mismatch spread comes from five fixed seeds (101 to 105) of the ``gain``
deck, with the kit's mismatch switch on in the header. The bench takes 3 sigma of
1 + a and of the loop offset 2 o_sha + o_mdac over those samples, and each OTA
takes the share of the loop offset's bound that its own variance gives. Each
sine runs four times, with the gain spread and the offset bound applied with
both signs, and the rows take the worst over -0.5, -1 and -2 dBFS (1024
coherent samples, 419 cycles). The -0.1 dBFS figures are printed beside them
and gate nothing.

The ``agreement`` bench runs the 16-level deck and the block benches side by
side at its corner, then the model with those nominal parameters (no mismatch
and no noise) on the 16 inputs read from the transistor run.

``signoff sim signoff/seicycle.toml model --corner C`` on the content of commit
08dd0fa gives these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - SHA gain error (g - 1)
     - -0.020 %
     - -0.018 %
   * - MDAC gain error ((1 + a)/2 - 1)
     - -0.0017 %
     - -0.015 %
   * - settling term s
     - -1.2e-5
     - -1.5e-4
   * - upper trip point
     - 148.1 mV
     - 148.1 mV
   * - noise terms (sample, hold, amplify)
     - 85.9, 120.4, 188.3 uV
     - 71.3, 93.2, 153.8 uV
   * - 3 sigma of 5 samples, gain and loop offset
     - 0.039 %, 25.5 mV
     - 0.043 %, 25.7 mV
   * - model.sndr_db (worst at -2 dBFS)
     - 57.47 dB
     - 58.16 dB
   * - model.sfdr_db
     - 74.19 dB
     - 74.00 dB
   * - -0.1 dBFS, SNDR and SFDR
     - 40.8, 48.7 dB
     - 40.7, 48.6 dB

The five samples' loop offset bound agrees with the loop offset row's 20
samples (-27.6 to +19.6 mV). With it, a -0.1 dBFS sine runs past full scale and
clips, as case R10 of the design review foresaw, so the untrimmed offset leaves
no margin to clipping there. The SNDR stretch row is missed because of the noise
estimate, not of distortion. ``agreement`` at tt gives the same code as the
transistors on all 16 levels.

``make linearity`` runs the model bench at tt, then the model with its nominal
parameters and noise (no mismatch) on 2^18 samples of a sine 0.2 dB over full
scale and on 8192 coherent samples at -0.5 dBFS, and writes doc/linearity. On
commit 08dd0fa the DNL is -0.12 to +0.16 LSB and the endpoint INL -0.14 to
+0.15 LSB, with no missing code, and the spectrum gives 59.14 dB of SNDR,
85.43 dB of SFDR and 9.53 effective bits. These use the nominal parameters, so
the SNDR stands above the rows' worst case with the mismatch spread.

The planted circuit fault (``tests/faults/mdac_core_cf_unit_as_cs.patch``) names a
Cs unit in place of a Cf unit in the unit pattern of the layout script, so each
side has five Cs units and three Cf units. On a copy with the patch and ``make
layout``, the model bench at tt read a = 1.666 from the extracted core and gave
18.7 dB of SNDR and 22.7 dB of SFDR. In the CI run of commit 69b5d67 the fault
was caught by the sndr row at every corner (18.62 to 18.69 dB).

Failures met:

* Icarus 13 cannot ``case`` on a string. The parameter reader printed VVP
  errors and the model ran with broken parameters, so every code sat at a rail
  (10.1 dB of SNDR at tt). The names are now compared in turn, and the bench
  fails on any error or fatal line from vvp.
* The included fixtures name ``$ROOT``, which ngspice reads from the
  environment, and the d_cosim library path is inside quotes, where ngspice does
  not expand it at all: the first agreement run had no logic and no codes. The
  bench now writes the project's includes out in its decks, as signoff does, and
  a d_cosim load failure fails the run.
* The same expansion first kept the leaves' own files, which the fixture
  includes, beside the corner's netlist, so each leaf was defined twice. The
  bench now leaves out the files of the configuration's leaves, so that the
  MDAC core comes from its extracted netlist, as in every other bench.

Logic bench and flow
~~~~~~~~~~~~~~~~~~~~

``benches/logic_tb.sv`` checks every conversion of the model and the real logic
against the model's ideal transfer, and drives all four comparator combinations
through a multiplexer in the bench, (1, 0) included, against a code computed in
the bench from the digits. It releases RST_N at each of the ten cycle positions
and once with a pulse that spans no clock edge, and from power-up it counts
every unknown output until the first VALID. The first VALID comes 22 rising
edges after each release (two in the reset synchroniser, ten to the first
sample, ten for its conversion) and carries the first whole sample's code. With
ten digits, D stays within +-1023, so the clamp of the code never acts.

The flow (``flow/config.mk``, ``flow/constraint.sdc``, ``make pnr``) runs the
stock OpenROAD flow on sky130_fd_sc_hd with the slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) Liberty files, a 500 ns clock and a 5 % derate. The
bench times the routed design in one OpenROAD session for each corner, on the
final database and parasitics. The digits arrive about 255 ns after the rising
edge that launched their cycle, so their input budget is 260 ns. Failures met:

* Yosys's own SystemVerilog reader stops at the return statements of
  ``clamp_code``, so synthesis reads the RTL with slang.
* The flow takes ABC's target from the SDC's period as picoseconds, so ABC
  aimed at 500 ps. ``ABC_CLOCK_PERIOD_IN_PS`` now gives 500 ns.
* ``make -C $FLOW_HOME`` runs the tools in the flow's folder, where some write
  files. The bench starts make in its own run folder with the flow's Makefile.
* After the clock tree two endpoints missed hold, which one buffer fixed;
  detailed routing went from 44 violations to none in four iterations.

On the content of commit 08dd0fa, ``make logic`` gives 0 failures in 3411 checks
(2903 conversions against the ideal transfer, 508 digit patterns with 1430
(1, 0) digits) and no unknown output after reset. ``make pnr`` gives 148.77 ns
of setup slack and 0.112 ns of hold slack, worst over both corners (the hold
figure at the fast corner, on a removal check from the reset synchroniser), no
route violation and a 5 % derate. The flow took about 70 s. ``make gatesim``
then ran the same bench on the routed netlist with the kit's cell models
(``-DFUNCTIONAL -DUNIT_DELAY=#1``), with the same figures as on the RTL.

Crossings
---------

``make crossings`` runs each block's shortest bench once at the crossings of the
supply, temperature and process ranges beyond the four locked corners, and writes
the table below. It is not part of CI, so you run it yourself. Run it again after
any change to the SHA: the crossings ss_rc_low and ss_1v98_cold are the points that
showed the SHA's folding-node memory, and ff_rc_high and the R-low points are where
the restart rows miss.

.. crossings begin

Made by ``make crossings`` on commit 1449e48, 2026-12-23. Each block's bench ran once at each point with signoff sim (the MDAC core from its extracted netlist, the other blocks from their schematics), and a figure that missed its row is marked with signoff's verdict. A dash marks a point at which the bench did not run.

Points:

* ss_1v98_cold: ss, 1.98 V, -40 C, R and C high
* ff_1v62_cold: ff, 1.62 V, -40 C, R and C low
* ff_1v62_hot: ff, 1.62 V, 85 C, R and C low
* ss_rc_low: ss, 1.62 V, -40 C, R and C low
* ss_hot_rc_low: ss, 1.62 V, 85 C, R and C low
* ff_rc_high: ff, 1.98 V, 85 C, R and C high
* sf_1v62_hot: sf, 1.62 V, 85 C
* fs_1v62_hot: fs, 1.62 V, 85 C

.. list-table::
   :header-rows: 1

   * - Block
     - Row
     - Limit
     - ss_1v98_cold
     - ff_1v62_cold
     - ff_1v62_hot
     - ss_rc_low
     - ss_hot_rc_low
     - ff_rc_high
     - sf_1v62_hot
     - fs_1v62_hot
   * - clockgen
     - ckcmp_lead
     - at least 0.5
     - 1.358 ns
     - 0.9259 ns
     - 1.004 ns
     - 0.9898 ns
     - 1.0468 ns
     - 1.4758 ns
     - -
     - -
   * - clockgen
     - clock_early
     - at least 1.5
     - 2.531 ns
     - 1.6557 ns
     - 1.721 ns
     - 1.6659 ns
     - 1.663 ns
     - 2.823 ns
     - -
     - -
   * - clockgen
     - clock_early_max
     - at most 3
     - 2.5646 ns
     - 1.678 ns
     - 1.7712 ns
     - 1.711 ns
     - 1.789 ns
     - 2.8514 ns
     - -
     - -
   * - clockgen
     - clock_gap
     - at least 2
     - 5.2089 ns
     - 3.413 ns
     - 3.4639 ns
     - 3.502 ns
     - 3.488 ns
     - 5.68 ns
     - -
     - -
   * - clockgen
     - clock_gap_max
     - at most 8
     - 5.212 ns
     - 3.426 ns
     - 3.499 ns
     - 3.5195 ns
     - 3.5011 ns
     - 5.6851 ns
     - -
     - -
   * - dac_decode
     - decode
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - -
     - -
   * - comparator
     - comparator_delay
     - at most 1.5
     - 0.5887 ns
     - 0.5249 ns
     - 0.5108 ns
     - 0.8787 ns
     - 0.7625 ns
     - 0.4209 ns
     - 0.5798 ns
     - 0.6815 ns
   * - sha
     - sha_error
     - at most 0.06
     - 0.013733 %
     - 0.0246 %
     - 0.037717 %
     - 0.031983 %
     - 0.054817 %
     - 0.043067 %
     - -
     - -
   * - sha_ota
     - sha_cm_margin
     - at least 45
     - 98.341 deg
     - 96.82 deg
     - 96.647 deg
     - 98.753 deg
     - 98.829 deg
     - 97.236 deg
     - 97.168 deg
     - 97.419 deg
   * - sha_ota
     - sha_dm_margin
     - at least 60
     - 84.298 deg
     - 83.852 deg
     - 84.918 deg
     - 84.448 deg
     - 84.986 deg
     - 85.173 deg
     - 85.48 deg
     - 85.882 deg
   * - bias_gen (SHA)
     - restart_sha
     - at most 30
     - 20.83 ns
     - 56.229 ns (missed on the schematic)
     - 32.247 ns (missed on the schematic)
     - 66.877 ns (missed on the schematic)
     - 53.533 ns (missed on the schematic)
     - 66.733 ns (missed on the schematic)
     - -
     - -
   * - mdac
     - residue
     - at most 0.5
     - 0.040619 LSB
     - 0.037376 LSB
     - 0.068949 LSB
     - 0.024149 LSB
     - 0.057856 LSB
     - 0.066731 LSB
     - -
     - -
   * - mdac_ota
     - mdac_cm_margin
     - at least 45
     - 82.815 deg
     - 71.907 deg
     - 66.722 deg
     - 72.468 deg
     - 67.13 deg
     - 76.982 deg
     - 73.065 deg
     - 69.573 deg
   * - mdac_ota
     - mdac_dm_margin
     - at least 60
     - 83.857 deg
     - 78.194 deg
     - 76.022 deg
     - 75.693 deg
     - 74.221 deg
     - 81.844 deg
     - 76.93 deg
     - 77.269 deg
   * - bias_gen (MDAC)
     - restart_mdac
     - at most 30
     - 34.219 ns (missed on the schematic)
     - 27.042 ns
     - 31.279 ns (missed on the schematic)
     - 29.036 ns
     - 31.916 ns (missed on the schematic)
     - 43.292 ns (missed on the schematic)
     - -
     - -

.. crossings end

Whole sign-off run
------------------

The ``signoff run`` of commit 69b5d67 was made by ``.ci/run`` (``make test``) in
a fresh clone with an empty HOME, on 8 cores in 3251 s. The MDAC core's own
sign-off passed, and the converter's run ended SIGNOFF OPEN. Every transistor
figure equals that of the run of commit c487bda below. The new benches gave:

* model: SNDR 57.47, 58.16, 57.45 and 56.90 dB and SFDR 74.19, 74.00, 72.87 and
  72.28 dB (tt, ss, ss_hot, ff), worst over -0.5 to -2 dBFS with the mismatch
  spread in both signs. The SNDR is worst at -2 dBFS, where the noise estimate
  weighs most, and the stretch row (59 dB) is missed at every corner. At
  -0.1 dBFS the sine clips, 40.7 to 41.4 dB of SNDR.
* agreement: 0, 1, 0 and 1 LSB (tt, ss, ss_hot, ff). At ss one of the 16 levels,
  and at ff three, differ by one code; the bench's levels sit close to code edges
  (see the 16-level bench above).
* logic: 0 failures in 3411 checks, no unknown output after reset.
* pnr: 148.77 ns of setup and 0.112 ns of hold slack, no route violation, 5 %
  derate.
* faults: the swapped references fail the decode row, (1, 0) taken as +1 fails
  logic_failures with 429 failures, and the Cf unit drawn as Cs fails the sndr
  row at every corner (18.6 dB).
* The two rows out of reach, restart_mdac and loop_offset, were reported as
  errors in this run, because their out_of_reach lists held the attempts' text in
  place of the names of their record files. Each attempt now has its own record
  in doc/attempts. The run of commit b4e383a (3041 s), with those records,
  gave every figure of this run again, row for row, and recorded both rows as
  unmet and out of reach. The run of commit 5b60fd9 (3800 s, with other make
  targets on the same cores) gave the same values again, and the README table
  and the datasheet come from it.

The run took 3251 s against the 30 minutes planned (1671 s before this run's
benches were added). Each model bench took 8 to 14 minutes and each agreement
bench 15 to 17 minutes, with up to three and four ngspice runs at a time beside
signoff's eight workers, and the faults, whose model fault reruns the model at
every corner, took 477 s after the rows.

The run before it:

The ``signoff run`` of commit c487bda was made by ``.ci/run`` (``make test``) in a
fresh clone with an empty HOME, on 8 cores in 1671 s. The MDAC core's own
sign-off passed (DRC, LVS, the residue row at every corner and the layout fault),
and the converter's run ended SIGNOFF OPEN with every failure on the pending list.
Its figures are in the results table of the project overview. Beyond the single
benches above it showed the following:

* Every bench with the MDAC core ran on its extracted netlist. The levels fit
  error is 0.8, 0.8, 0 and 0 LSB (tt, ss, ss_hot, ff), the sine gives 61.36 dB
  at tt, and the residue error is 0.015 to 0.042 LSB (worst at ff).
* The gain row's 20 samples at tt give 0.0008 to 0.037 %, the comparator offset
  -25.5 to +23.9 mV and the loop offset -27.6 to +19.6 mV at 3 sigma.
* The restart takes 27.7, 22.8, 24.1 and 20.8 ns for the SHA and 31.3, 29.7,
  42.5 and 29.2 ns for the MDAC (tt, ss, ss_hot, ff).
* The supply draws 0.230 mA with every pin counted, and the switched OTAs draw
  55.3 % of their always-on copy (SHA 49.1 %, MDAC 58.8 %).
* The power-up bench gives its first VALID code at 21.6 to 22.1 us, equal to the
  code three frames later at every corner.
* The noise estimate is 276.5, 223.3, 273.3 and 325.1 uV (tt, ss, ss_hot, ff),
  an estimate from .noise with the extracted MDAC core; the stretch row is
  missed at three corners and gates nothing.

The run of commit 5c6513b (1718 s), after the post-processing change that reads
the codes at VALID in one place, gave the same table row for row. Every figure
above equals that of the run of commit aff5e2d (1695 s), the last
of the line of work whose history was not kept, except the noise row, which had
no figure there: the noise bench then named the MDAC core's switches, which the
extracted netlist does not have.

The run before those:


The ``signoff run`` of commit 108b169 was made by ``make test`` in a fresh clone
on 8 cores in 1665 s. It ended SIGNOFF OPEN, with every failure on the pending
list. You find its figures in the results table of the project overview
(section Results). Beyond the single benches above, it showed the following:

* The 16-level codes at the negative end of the scale came out one lower than in
  the first cut (16 in place of 17 at -0.58 V, tt). The fit error is 0.8, 1, 0
  and 1 LSB (tt, ss, ss_hot, ff). The bench's levels sit only 0.07 LSB above a
  code edge, so an offset of a tenth of an LSB moves a code by one.
* The sine gave 61.36 dB of SNDR, the supply 0.206 mA and the switched-bias share
  55.8 %. The share rose from 48.9 % because the MDAC tail now stays on into a
  dummy diode while cut.
* The noise bench printed 277 uV at tt, with gamma 1.73 for the SHA (degeneration
  took it from 5.7) and 4.61 for the MDAC. It stopped on its own band check,
  however, because the top decade held 2.45 % of the SHA sampling term against
  its 2 % limit. The stretch row therefore has no figure in this run, at any
  corner.
* The planted swapped-reference fault failed the decode row with 20 wrong
  controls at every corner, and the clean copy passed it.
