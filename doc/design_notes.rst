Design notes
============

These notes record how each block was sized, each failure met on the way with its
cause and fix, and the figures with the command that made them. Figures are from
the schematic (there is no drawn block yet) and come from ``signoff sim`` runs of
single benches unless a line names the whole ``signoff run``.

How the figures are made
------------------------

Every bench is a plain ngspice deck in ``benches/``. ``signoff sim
signoff/seicycle.toml BENCH --corner C`` runs it at one corner of the locked
configuration; ``--samples N`` runs mismatch samples where a row has them. The
whole-converter benches (levels, sine, supply) load the logic as a Verilator
build in d_cosim (``make cosim``), write their waveforms with ``wrdata``, and
``python -m seicycle.post`` reads the codes at each VALID pulse, the input at each
sample and the edge margins from them.

Estimated wire loads
--------------------

Each parent carries a capacitor to VSS on each long net, named ``Cw_NET``. The
value is 0.1 fF for each micrometre of the route that a compact floorplan needs,
which covers first and second metal over substrate with some neighbour coupling.
The floorplans assumed are a 170 um by 80 um MDAC (the 6 by 6 capacitor array
with its dummy ring, a switch column beside it, the OTA next to that), an SHA with
its two 22 um sampling capacitors beside the OTA, and a sub-ADC of two 15 um by
12 um comparators next to the ladder. In ``seicycle_analog`` the phase lines run
300 um across the core (30 fF), the held value and the residue 150 um (15 fF),
the digits 100 um (10 fF) and the enable lines 200 um (20 fF). The leaves carry no
wire loads, so a block loses only the parent's estimates once it is drawn.

Simulation time
---------------

The first whole-converter run had about 645 transistors and took 19 s of CPU a
microsecond of simulated time, so the 16-level bench would have taken 27 minutes.
Three changes brought it to 10 minutes at tt:

* Devices built of N equal unit fingers are one kit device with ``nf=N``. The kit's
  models bin on the width of one finger, so such a device carries exactly the
  current of N repeated units (checked at 5.326 uA against 8 x 0.6658 uA), and its
  mismatch scales with the total area. This took the SHA OTA from 108 device lines
  to 40 and the MDAC OTA from 91 to 49, and no block's figure moved.
* The KLU solver, about a fifth faster on this matrix. It is set only in the
  whole-converter fixture because it breaks ``.noise``.
* Steps of up to 5 ns between clock edges (``.tran 1n T 0 5n``); ngspice otherwise
  caps the step at the 1 ns print step.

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
  inverters sense the ramp now, and the second delay's resistor is 7 % longer.
* The complements were 0.35 ns late at ss. The output PMOS is 2.5 times the NMOS,
  with a smaller first stage on the true line.

Comparator and ladder
~~~~~~~~~~~~~~~~~~~~~

A StrongARM with two input pairs and an SR latch, reset by RST_N. The ladder taps
carry 1 pF each, because one clock edge pulled the bare taps down by 170 mV and
the two comparators then saw different common modes. At the default tolerance the
trapezoidal integrator flipped a latch that had already resolved, which moved the
trip point by about 50 mV, so both comparator benches run with ``method=gear
reltol=1e-4``; a 10 ps maximum step gave the same delays within 10 ps. The offset
bench finds the trip point by bisection (ten decisions at 2 MHz), because a
120-cycle ramp took four minutes a sample.

SHA
~~~

A flip-around stage on a PMOS-input folded cascode with a capacitive CMFB whose
control node is held at SHA_VCMREF while the OTA is cut. The input switches are
bootstrapped. Failures met:

* The held gain was 0.3 and the outputs ran to 1.6 V. The floating CMFB node
  supplied the channel charge of the CMFB sinks at restart. The outputs now stay
  at VCM and the CMFB node at SHA_VCMREF until EN2.
* The bias lines were kicked by 0.1 to 0.6 V at restart and took 200 ns to
  recover, because the long current sources had source-side switches. The switches
  are drain-side, the switched sources short (L = 0.5 um), the VBP and VBN
  replicas two units wide, and the cascode lines carry 4 pF.
* A sign-dependent error of 2 mV. The floating folding and cascode nodes carried
  the last held value into the pair's gate charge; they are equalized in phi2.
* EN2 had almost no delay, because charge waiting above the current source of the
  delay cell dumped into its node. The source now sits next to the node.
* The benches read the held value inside the MDAC's bottom-plate edge, which gave
  0.15 % of error and outliers. They read 0.5 ns before PH1E falls.

The first offset run (``signoff sim signoff/seicycle.toml offset --corner tt``,
20 samples) gave 4 mV of sigma for the SHA's input-referred offset against the
2 mV that the 20 mV loop budget leaves it. The share of each device group, from
its own offset sensitivity and checked against a 40-sample run of the OTA alone
(3.73 mV), was about 2 mV each for the input pair, the CMFB sinks, the sinks
released with the tail and the loads. The sinks ran in weak inversion with more
gm than the pair. The pair is now W = 120 um in 12 fingers, every sink has
0.15 V of source degeneration and the loads and tail 0.05 V, and each bias_gen
replica carries the same resistor. The groups now give 1.16, 0.40, 0.40 and
0.81 mV, 1.52 mV in all, and the offset bench gives 1.68 mV of sigma on seeds 1 to
20 (1.17 mV with ``--seed 2``). Failures met on the way:

* With degenerated sources cut only at the drain, the source node stepped by
  0.2 V at restart, the VBN line jumped by 220 mV and the restart took 38 ns.
  Each cut source now has a switch on its source side too, with a hold capacitor
  on the source.
* Replica sources on the kicked SHA_VBP line let VBN and SHA_VCMREF drift. A
  100 ns filter only spread the kicks into a drift over the hold phase, so the
  other lines' replicas now run from SHA_VBPF, a 1 us low-pass copy of SHA_VBP.
* The CMFB branch restarted in 33 to 59 ns, because the outputs and the CMFB node
  were released while the tail was still starting, with a charge step. A local
  L = 2 um inverter in the OTA now releases them 2.1 to 3.4 ns after EN2, through
  shorts sized for equal NMOS and PMOS charge. This delay is a gate delay, not a
  current-delay cell, and the common-mode loop's crossover is now 3.4 to 4.3 MHz
  (it was about 20 MHz) with at least 98 degrees of margin.
* Wider PMOS series switches took the restart to 47 to 87 ns, with the replicas
  matched or not. They stay 3 um wide per unit.
* A weak pull-down on the folding nodes while cut drew charge from the outputs in
  the non-overlap gap, and was dropped.

The OTA's gain at the edges of the swing stays below the 70 dB that the
architecture asks for at ss_hot (65.7 dB) and ff (69.6 dB); no row holds it, and
sha.error_pct is 0.029 % at both. Three attempts on copies did not reach it
without losing the restart row: cascodes at L = 2 um (66.7 to 68.4 dB at ss_hot,
but 57 to 85 ns of restart from cascode-gate kicks), less PMOS degeneration
(66.5 to 67.1 dB, but the CMFB branch took 34.7 ns at ff), and a W = 80 um pair
(65.9 and 70.3 dB, but 0.125 % of SHA error at ss). The top of the stack at
1.62 V, with 0.05 V above saturation on the load and the cascode, is the limit.

Figures after these changes, from ``signoff sim signoff/seicycle.toml loop_sha sha
restart_sha --corner tt,ss,ss_hot,ff`` and ``signoff sim signoff/seicycle.toml
sha_track --corner tt,ss_hot``:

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

The noise bench finds VCMI_SHA at 0.902 V at ff, close to mid-rail, where the
architecture asks the input common modes to keep away from it. It was read
before these changes and has not been checked since.

MDAC
~~~~

A 1.5-bit flip-around stage on a PMOS-input folded cascode followed by an NMOS
common-source stage, with 1.1 pF of Miller capacitance and a 3.3 kohm nulling
resistor. Cs and Cf are four 0.125 pF cap_mim_m3_1 units each on each side, a 4 by 4
common-centroid array. The CMFB senses through 100 fF MIM capacitors that are
discharged to VCM while the OTA is cut, and an NMOS error pair drives the top
sources. Failures met:

* A diode-loaded CMFB left 35 mV of output common-mode offset and restarted
  slowly. It was replaced by the error amplifier.
* The OTA gain was 77 dB at ss_hot. The top sources and PMOS cascodes are longer.
* A simple switched-capacitor CMFB on the first stage had the wrong sign through
  two inverting stages.
* LVT PMOS cut switches leaked enough at ff to pull the held control node by 0.2 V
  while cut. The PMOS cut switches are standard devices.
* Each released current source takes gate charge as its drain leaves the rail,
  which kicked the shared bias lines. Small MIM capacitors from the enables put the
  opposite charge back, which cut the restart at tt from 45 ns to 28 ns.

That first cut restarted in 28.2 ns at tt but 48.1 ns at ss, 41.1 ns at ss_hot and
68.6 ns at ff (``signoff sim signoff/seicycle.toml restart_mdac --corner C``). The
causes found, and the fixes:

* The hold on the common-mode control node was a single standard PMOS, nearly off
  at 0.83 V at ss cold, so the node sat 20 to 65 mV off. It is an LVT transmission
  gate now.
* With the tail cut, the pair's common source and the folding nodes floated to
  about 1.15 V and fell by 0.75 V at EN2, which dipped the first-stage outputs by
  45 mV and kicked MDAC_VBNC by 180 mV. The tail now stays on while cut, steered
  into a dummy diode, so the OTA draws 28.7 uA while cut.
* Kicks stored on the bypass capacitors of MDAC_VBNC and MDAC_VBPC drained through
  60 to 115 kohm and left 50 ns tails at ff. Each line has 4 pF of its own now.
* The MDAC_VCLAMP replica sat 7 to 13 mV above the settled first-stage output. Its
  driver unit is 12 % wider.
* The output common mode settled 4 to 11 mV from VCM, from the release charge of
  the sense nodes, and the SHA's sampling kick pulled the outputs before release.
  The sense capacitors are 0.3 pF, the reset switches twice as wide, a small MIM
  capacitor from EN2 to the sense node returns the release charge, and the VBP
  compensation capacitor is half its first size.

The restart is now 27.7, 27.0, 30.5 and 38.2 ns (tt, ss, ss_hot, ff), so the row is
still missed at ss_hot and ff. At ff VCMI_SHA jumps by 36 to 60 mV at the start of
phi2 and takes more than 200 ns to recover, and through the SHA's sampling
capacitors it pulls the MDAC outputs, which alone keeps the output drivers outside
1 %. Holding VCMI_SHA stiff in a copy brought that branch to 29.7 ns, but the
common-mode branches then took 43.6 ns, so ff also has a common-mode settling
problem of its own.

The MDAC's input-referred offset had 3.84 mV of sigma over 20 samples. Its
largest terms, from each device's sensitivity and the kit's matching figures,
were the input pair (2.8 mV each, LVT PMOS 30/0.5), the top sources (1.5 mV) and
the folding sinks (1.2 and 0.95 mV). Three attempts:

1. A 120/1 pair with L = 2 um sinks, top sources, diode loads and references gave
   2.40 mV, but the restart went to 69 to 140 ns and the common-mode margin at ff
   to 44.97 degrees. Only the pair was kept.
2. The 120/1 pair alone, with a matching VCMI_MDAC replica, gives 3.51 mV and
   holds the restart. Kept.
3. The first attempt's first stage with a doubled error amplifier (20 uA), the
   control hold kept until EN2, 2 pF on MDAC_VCMREF and references at three
   times the current gave 1.92 mV over 10 samples against 2.77 mV for the kept
   design, but restarted in 25.3, 34.5, 22.5 and 60.0 ns with a ringing
   common-mode loop at ff, for 30 uA more. It was not kept.

Standard-threshold PMOS would cut the offset but reach 1.1 to 1.3 V of threshold at
ss cold, which pushes the error pair into triode. Longer sinks and top sources
double the gate capacitance that the common-mode loop and MDAC_VBN must recharge,
and degenerated sinks raise the impedance of MDAC_VBN (44 to 54 ns of restart).
The loop offset row stays missed.

Figures after these changes, from ``signoff sim signoff/seicycle.toml BENCH --corner
C`` (gain: 20 samples at tt, 3 elsewhere; offset: 20 samples at tt):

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
step at 0.25 ns, which moved error_pct by at most 0.0035 % against 0.1 ns over
three samples at 2.3 times the speed (0.5 ns moved it by 0.0057 %, 2 ns by
0.021 %).

Noise estimate
~~~~~~~~~~~~~~

ngspice has no periodic noise analysis, so the noise bench runs .noise on a copy
of each phase configuration with its switches held at that phase's levels: the
SHA sampling VIN, the SHA holding into the MDAC's sampling capacitors, and the
MDAC amplifying into the SHA's sampling load. Each output is integrated from
1 Hz to 100 GHz and referred to the input. The four first-cycle terms add in
power, and cycles 2 to 10 add a third of that, so the estimate is the square
root of 4/3 of the sum. Figures from ``signoff sim signoff/seicycle.toml noise
--corner C`` (uV rms, input-referred):

.. list-table::
   :header-rows: 1

   * - Corner
     - SHA sampling
     - SHA hold
     - MDAC sampling
     - MDAC amplify
     - gamma SHA
     - gamma MDAC
     - Estimate
   * - tt
     - 84.6
     - 213.2
     - 55.8
     - 177.2
     - 5.74
     - 5.29
     - 340.8
   * - ss
     - 70.4
     - 173.0
     - 46.9
     - 147.2
     - 5.23
     - 4.74
     - 279.9
   * - ss_hot
     - 87.4
     - 206.8
     - 61.3
     - 175.7
     - 6.01
     - 5.41
     - 336.7
   * - ff
     - 98.4
     - 244.1
     - 65.2
     - 203.2
     - 5.94
     - 5.64
     - 391.3

The estimate misses the 250 uV stretch row at every corner. The OTAs' excess
noise factor is about 5.5, not the 1.5 that the budget assumed. In sha_ota the
current sinks (XCMP, XCMN, XSBP, XSBN) give 73 % of the hold noise, because at
tt each has a gm of 379 uS (gm/Id 19 at L = 0.5 um) against 306 uS for each
input device. In mdac_ota the fold sinks (XMF1, XMF4, XML1, XML3) give 70 % of
the amplify noise, with twice the input pair's gm. Flicker noise is about a third
of both OTA terms, integrated from 1 Hz. Meeting the row needs sinks with a much
lower gm/Id (longer channels or source degeneration) and more flicker area.

The bench checks itself. A kit poly resistor makes 1.000 of 4kTR at every corner
(``noise.poly_noise_ratio``), no switch gives negative noise, the top decade holds
less than 2 % of each integral (1.3 to 1.7 % measured), and every operating point
sits near VCM and balanced. Failures met:

* With all copies powered at once the operating point did not converge. Only the
  copy selected by a parameter is powered now, and the control block steps it
  with ``alterparam`` and ``reset``. Selecting the copies with ``.if`` broke the
  kit's parameters.
* At ff the SHA-hold copy's operating point failed on the floating bootstrap
  nodes of the unpowered copies. The live outputs are given a ``.nodeset`` to VCM.
* The excess noise factor read 12 to 22 % high, because flicker noise still held
  half of the density near 1 MHz. The white level is now taken from three
  densities a decade apart.
* A ``.save`` line drops every .noise output vector, so the deck has none.
* The top decade held 1.6 % of the integral against a first limit of 1 %, and
  widening the band to 1 THz kept the share per decade. It is gate-driver and
  source noise coupled onto the plates through junction capacitance, which a
  100 ps switch edge does not sample, so the band stops at 100 GHz with a 2 %
  limit on the top decade.

Whole converter
~~~~~~~~~~~~~~~

* The first levels run stepped the input one frame early, so level k was sampled
  in place of level k - 1. The steps now start at 9 us.
* The first saving bench ran a second copy of the core with bias_gen's phase inputs
  tied high. The MDAC then drew less with its bias left on than when switched,
  because its output resets and common-mode refresh are timed by the enables and
  never ran, so its common mode wandered. The bench now takes the always-on current
  as the settled active-phase current of the same OTA in the same run, and the
  sha and mdac parents give their OTA its own supply pin (VDDA), so that only OTA
  current is counted.
* The first offset run left the bench's VSS net floating, which held every low
  node of the clock generator at 1.3 V; the bench ties VSS to ground now.

Whole sign-off run
------------------

The ``signoff run`` of commit 108b169, which ``make test`` made in a fresh clone
on 8 cores in 1665 s, ended SIGNOFF OPEN with every failure on the pending list.
Its figures are in the README's results table. What it showed beyond the single
benches above:

* The 16-level codes at the negative end of the scale came out one lower than in
  the first cut (16 in place of 17 at -0.58 V, tt), and the fit error is 0.8, 1, 0
  and 1 LSB (tt, ss, ss_hot, ff). The bench's levels sit only 0.07 LSB above a
  code edge, so an offset of a tenth of an LSB moves a code by one.
* The sine gave 61.36 dB of SNDR, the supply 0.206 mA and the switched-bias share
  55.8 %. The share rose from 48.9 % because the MDAC tail now stays on into a
  dummy diode while cut.
* The noise bench printed 277 uV at tt, with gamma 1.73 for the SHA (degeneration
  took it from 5.7) and 4.61 for the MDAC, but stopped on its own band check:
  the top decade held 2.45 % of the SHA sampling term against its 2 % limit. The
  stretch row therefore has no figure in this run, at any corner.
* The planted swapped-reference fault failed the decode row with 20 wrong
  controls at every corner, and the clean copy passed it.

