Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan. Each finding below is a failing case that they could
show. The table gives the fix taken into the design, the bench and figure that
cover it, and the latest result. A second reading of the plan and the
specification added case V1.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 24 20 20

   * - Case
     - Failing case
     - Fix
     - Covered by
     - Latest result
   * - R1
     - MDAC and SHA gain errors add. At 0.20 % of loop error the model's SFDR at -0.1 dBFS is 64.5 dB, below 65 dB.
     - Loop budget 0.12 %, split 0.06 % to each stage.
     - ``sha.error_pct`` (project row ``sha_error``) at every corner; model SFDR rows.
     - Met: SHA error 0.0325 % worst, at ff. The model rows, with the MDAC gain at 3 sigma of five mismatch samples in both signs, give 72.28 to 74.19 dB of SFDR and 56.90 to 58.16 dB of SNDR over the four corners, worst over -0.5 to -2 dBFS (CI run of commit 69b5d67).
   * - R2
     - With gm2 = 180 uS the MDAC settles in 209 ns after the restart, and the Miller zero leaves 44 degrees of margin.
     - Second pole at 2.9 beta GBW or more (gm2 about 270 uS), nulling resistor in series with Cc.
     - ``residue.error_lsb`` at every corner; ``loop_mdac.dm_pm_deg`` and ``loop_mdac.cm_pm_deg``.
     - Met: residue 0.057 LSB worst (ff), margins 78.3 and 68.2 degrees worst (ff) (signoff run on commit 108b169).
   * - R3
     - Counting the OTA's excess noise factor, input noise reaches 206 uV at 27 C and 225 uV at 85 C, so the 59 dB stretch row has almost no margin.
     - The excess noise factor of each OTA is taken from .noise.
     - ``noise.input_estimate_uv`` (stretch); model SNDR rows.
     - Missed (stretch, gates nothing): 276.5 uV at tt, 223.3 at ss, 273.3 at ss_hot and 325.1 uV at ff, estimates from .noise with the extracted MDAC core. The SHA's excess noise factor is 1.7, the MDAC's 4.6; the MDAC OTA's fold sinks give most of the amplify term. With these terms in the model, the SNDR rows are met (56.90 dB worst, at ff) and the 59 dB stretch row is missed at every corner (CI run of commit 69b5d67).
   * - R4
     - A standard transmission gate passing 0.9 V at ss, 1.62 V, -40 C is about 1 Mohm. The residue is then 15.7 LSB off and the input switch gives 49 dB SFDR at 81 kHz.
     - LVT transmission gates for every switch near 0.9 V, sized at ss cold.
     - ``residue.error_lsb`` at ss; ``sha_track.sfdr_db`` (project row ``sha_track_sfdr``) at every corner.
     - Met: residue 0.019 LSB at ss, SHA SFDR 96.7 dB worst (ss_hot) (signoff run on commit 108b169).
   * - R5
     - With a fixed IBIAS, gm falls when hot. Capacitors high at 85 C were not a corner, and the settling error reaches 0.62 LSB there.
     - Corner ss_hot added, headroom sized from the hot Vdsat, crossings run once outside CI.
     - Every locked row at ss_hot.
     - Every row run at ss_hot is met except restart_mdac, 30.5 ns, which is pending (signoff run on commit 108b169).
   * - R6
     - Recharging bias gate lines from a rail with 4 uA takes 68 ns. A CMFB node pulled to a rail does not recover, the Miller node remembers the last residue, and releasing the loads after the tail puts devices in triode.
     - Series switches in the current branches, CMFB node held at its refreshed value, first-stage output clamped to a replica, loads and CMFB branch released first.
     - ``restart_sha.time_ns`` and ``restart_mdac.time_ns`` (project rows); ``residue.error_lsb`` with alternating extreme residues.
     - SHA met, 23.1 ns worst. MDAC 27.7, 27.0, 30.5 and 38.2 ns (tt, ss, ss_hot, ff), missed at ss_hot and ff and pending (signoff run on commit 108b169).
   * - R7
     - SEL_IN switching at the cycle 9 to cycle 0 boundary, near phi2e falling, puts 0.2 V on the sample.
     - SEL_IN launched on CLK falling, digits captured on CLK rising.
     - ``levels.sel_margin_ns`` and ``levels.digit_margin_ns`` (project rows ``sel_margin``, ``digit_margin``).
     - Met: 4.71 ns and 3.70 ns least, both at ff (signoff run on commit 108b169).
   * - R8
     - Releasing RST_N mid-frame and raising VALID at the next frame boundary puts out a code from a partial conversion.
     - VALID only after the first whole conversion after reset.
     - Logic bench releasing reset at each of the ten cycle positions; Icarus reset test.
     - Met: the logic bench releases RST_N at each of the ten cycle positions and once between clock edges; VALID stays low until the first whole conversion, 22 rising edges after each release, and carries that conversion's code. 0 failures in 3411 checks and no unknown output after reset (CI run of commit 69b5d67), and the same on the routed netlist (``make gatesim``).
   * - R9
     - The comparators give a thermometer code, but the plan mapped (1, 1) to d = 0, so +0.45 V saturates the residue.
     - One truth table, d = CMP_HI + CMP_LO - 1, with (1, 0) mapped to 0.
     - ``decode.wrong_controls`` (project row ``decode``); the levels row; the logic bench.
     - Met: no wrong control at any corner, and the planted swapped-reference fault fails the decode row. The logic bench drives all four comparator combinations into the correction, 1430 digits of them (1, 0), with 0 failures, and the planted fault that takes (1, 0) as +1 gives 429 failures (CI run of commit 69b5d67).
   * - R10
     - The untrimmed loop offset, 2.35 Vos_sha + 2.22 Vos_mdac, reaches 13.7 mV with 3 mV in each OTA, and a -0.1 dBFS sine then clips (SFDR 62.7 dB).
     - Loop offset budget 20 mV at 3 sigma; the model rows take the worst amplitude from -0.5 to -2 dBFS with the mismatch offsets.
     - ``offset.loop_mv`` (project row ``loop_offset``, 20 samples); model rows.
     - Missed and out of reach after three recorded attempts: -27.6 to +19.6 mV at 3 sigma. The model rows, with 24.6 to 25.7 mV of loop offset at 3 sigma of five samples in both signs, are met from -0.5 to -2 dBFS, but a -0.1 dBFS sine clips: 40.7 to 41.4 dB of SNDR and 48.6 to 49.3 dB of SFDR over the corners (CI run of commit 69b5d67).
   * - V1
     - At full-scale inputs the residue equals the reference for any Cs/Cf ratio, so a residue bench driven only there cannot see a ratio error. A 2 fF layout parasitic across each 500 fF Cs gives 1.5 LSB of error just above the 0.15 V threshold, and 0.2 % of gain error.
     - The residue bench also applies inputs just inside and just outside both thresholds with the matching digit, and reports the worst error over all of them.
     - ``residue.error_lsb`` with ``residue.error_threshold_lsb`` beside it; on the extracted core once it is drawn.
     - On the extracted core: 0.030 LSB worst near the thresholds and 0.042 LSB at full scale, both at ff, in the CI run of commit c487bda and in the core's own sign-off (signoff/mdac_core.toml) of the same run.

Lesser findings
---------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Case
     - Finding
     - Fix
     - Covered by
   * - L1
     - The comparator decision window was not stated.
     - Window 2 to 10 ns after its clock, 1.5 ns at 1 mV overdrive.
     - ``cmp_speed.delay_ns`` (project row ``comparator_delay``)
   * - L2
     - CMP_HI and CMP_LO both high could close both reference switches.
     - Decoder truth table, break before make, latches reset until RST_N rises.
     - ``decode.wrong_controls``
   * - L3
     - A gain read at an arbitrary time misses the settling error.
     - The gain bench reads at phi2e falling.
     - ``gain.error_pct``
   * - L4
     - Summing-node coupling in the drawn core changes the gain, 0.2 % per fF.
     - At most 0.25 fF from summing node to output in the drawn core.
     - ``coupling.worst_ff`` (project row ``coupling``) from the extracted core: no capacitor between the summing nodes and the outputs, 0 fF; extracted residue and gain benches
   * - L5
     - The SHA load was understated.
     - 1.40 pF on each side, comparators and CMFB capacitors included.
     - ``loop_sha`` and ``sha`` benches load the SHA with it
   * - L6
     - A comparator clock 1 ns after phi1e cannot be 0.5 ns ahead of phi1 falling when phi1e leads by 1 ns.
     - phi1e and phi2e lead by 1.5 to 3 ns.
     - ``clocks.early_min_ns``, ``clocks.ckcmp_lead_ns``
   * - L7
     - The cores had no port for the OTA input common modes, and the comparator had no reset for its latch.
     - VCMI_SHA and VCMI_MDAC from bias_gen replicas; comparator RST_N.
     - Whole-converter benches
   * - L8
     - The comparator formula named the IP inputs, and the swing on each side read as twice full scale.
     - Comparators read VHOLDP - VHOLDN; full scale is +-0.6 V differential.
     - ``subadc`` wiring; levels bench

Review of the first circuit
---------------------------

A second review read the first circuit, which converted at every corner on the
schematic. Cases D1 to D10 are its findings, at tt unless a corner is named.
"Latest result" gives the figure and the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 28 16 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Latest result
   * - D1
     - serious
     - Devices that the kit's Magic generators cannot draw: MIM capacitors of 0.7 to 1.8 um (XCK1 to XCK3 and XCKS in mdac_ota, XSHA_CD2 in bias_gen) and of 44.6 um (five in bias_gen), and res_high_po at widths of 8, 4, 2 and 1 um (sha_ota, bias_gen).
     - Every resistor is at a kit width (5.73, 2.85, 1.41 or 0.69 um) with its length rescaled to the same resistance at tt. Each 44.6 um capacitor is four 22.2 um units on repeated instance lines. XSHA_CD2 is a 2 um unit (10 fF). The charge-return capacitors XCK1 to XCK3 and XCKS are MOS capacitors of the same charge, whose channel charge also tracks the switches that they compensate.
     - A scan of every device line of spice/ against the kit's ranges finds none outside them; restart, offset, loop and residue benches rerun.
     - Met: no device outside the kit's ranges. The restart, offset, loop and residue rows were rerun in the CI run of commit c487bda. Every row that was met stays met except restart_mdac at tt, which now takes 31.3 ns against 27.7 ns before; that row was already missed at ss_hot and ff and stays pending, as does loop_offset.
   * - D2
     - serious
     - The crossings were never run, and VCMI_SHA read 0.902 V at ff unchecked.
     - ``make crossings`` runs each block's shortest bench at the crossings of the ranges; ``sha`` prints ``sha.vcmi_sha_v``.
     - The crossing table in the design notes.
     - Run: the crossing table is in the design notes (``make crossings`` on commit 1449e48). Only the restart rows miss there, restart_sha at five points (32.2 to 66.9 ns, the CMFB sinks settling last) and restart_mdac at four (31.3 to 43.3 ns), and the pending list holds them with their figures. VCMI_SHA reads 0.24 V (ss) to 0.87 V (ff) in the CI run of commit c487bda, and the SHA error row is met at every corner.
   * - D3
     - serious
     - The MDAC OTA's tail was never cut: 28.65 uA, 20 % of its 144.2 uA active current, flowed into a dummy diode while the MDAC sampled, so the MDAC alone saved only to 59.3 % of always on.
     - One attempt, recorded in the design notes: a series switch cut the tail while PH1 was high, with the pair's common source held at a replica level until EN1. It gave 49.1 % for the MDAC, but in one of the offset bench's 20 mismatch draws the MDAC no longer regulated after its restart, so the steering into the dummy diode was kept. README and datasheet give the tail current (30 uA) and each OTA's figure.
     - ``saving.sha_pct``, ``saving.mdac_pct`` and ``saving.ratio_pct`` (project rows ``saving_sha``, ``saving_mdac``); ``restart_mdac.time_ns``; ``residue.error_lsb``.
     - Steering kept after one attempt. In the CI run of commit c487bda the SHA OTA draws 49.1 % and the MDAC OTA 58.8 % of its always-on copy, 55.3 % for both (limit 80 %).
   * - D4
     - lesser
     - ``supply`` counted VDD only; IBIAS (10 uA) and the reference currents (13.7 uA) were left out.
     - ``supply.current_ma`` is the sum of the VDD, IBIAS, VREFP, VCM and VREFN currents, each printed beside it.
     - ``supply.current_ma`` with ``supply.vdd_ma``, ``supply.ibias_ma``, ``supply.vrefp_ma``, ``supply.vcm_ma``, ``supply.vrefn_ma``.
     - Met: 0.230 mA in the CI run of commit c487bda (VDD 0.207, IBIAS 0.010, VREFP 0.0067, VCM 0.0002, VREFN 0.0067 mA).
   * - D5
     - lesser
     - ``saving`` compared the switched OTA with its own settled current, not with the same OTAs biased always on.
     - The bench holds two copies of the core in one deck. Copy A has the OTAs' enables tied on; its SHA resets and common-mode refresh run on PH2, and the MDAC's on new hold pins that its bias generator drives from its enables, as the product's parent does.
     - ``saving.ratio_pct`` from the two copies.
     - Met: ratio_pct 55.3 % from the two copies in the CI run of commit c487bda.
   * - D6
     - lesser
     - ``sha`` loaded the SHA with an ideal 0.2 pF, and the residue, gain and restart benches left out the parents' wire loads; ``saving_core`` left out every top-level wire load.
     - One fixture instantiates the parents, seicycle_analog with its clock generator, bias generator and conversion loop (seicycle_loop), so each block sees its real next stage and every parent's wire loads. The saving bench instantiates the same parents twice.
     - ``sha``, ``restart_sha``, ``residue``, ``gain``, ``restart_mdac``, ``offset`` and ``saving`` benches.
     - Done. On the fixture the gain bench first took d = +-1 at +-0.1 V from the comparators, which decide on a disturbed held value, and it now holds d = 0 (design notes). The gain row's 20 samples in the CI run of commit c487bda are in the README's table.
   * - D7
     - lesser
     - Power-up was never simulated.
     - A ``power_up`` bench ramps VDD, the references and IBIAS from 0 in 10 us, releases RST_N 1 us later, and holds +0.5 V at the input.
     - ``power_up.first_code_error_lsb`` (project row ``power_up``, at most 2 LSB).
     - Met: 0 LSB at every corner in the CI run of commit c487bda. The first VALID comes at 21.6 to 22.1 us with code 939, the same as three frames later.
   * - D8
     - lesser
     - The noise bench stopped on its own band check (2.45 % against 2 %).
     - The band runs to 10 THz; the top decade's share then passes the check, and the estimate is printed at every corner, labelled as an estimate from .noise.
     - ``noise.input_estimate_uv`` (stretch row ``noise``).
     - Met: the band check passes (top decade 0.75 to 1.02 %) and the estimate is printed at every corner: 276.5 uV at tt, 223.3 at ss, 273.3 at ss_hot and 325.1 uV at ff (CI run of commit c487bda, extracted MDAC core). On the extracted core the hold phase is one term, since the extracted devices carry no schematic names.
   * - D9
     - lesser
     - A digit list of the wrong length gave a code without complaint.
     - ``code_from_digits`` fails with "a conversion takes ten digits, got N".
     - ``tests/test_measure.py`` with 0, 9 and 11 digits.
     - Met: the test passes in every ``make test``.
   * - D10
     - serious
     - ``make mc SEED=1`` stopped at once, since signoff sim refuses one sample.
     - ``make mc`` runs SAMPLES (default 3) mismatch samples of the gain and comparator offset benches from SEED, and ``make test`` runs it.
     - ``make mc SEED=1`` inside ``make test``.
     - Met: make mc SEED=1 prints each of three samples and runs in every make test.

Model, logic and flow
---------------------

Building the model, the logic bench and the flow met the failing cases below.
Each is recorded with its cause in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 28 16 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Latest result
   * - M1
     - serious
     - Icarus 13 cannot ``case`` on a string, so the model's parameter reader printed VVP errors and ran on broken parameters: every code at a rail, 10.1 dB of SNDR at tt, with no failure raised.
     - The parameter names are compared in turn, an unknown name stops the model, and the bench fails on any error or fatal line from vvp.
     - ``tests/test_model.py`` (an unknown parameter must stop the model; the ideal model must be a uniform quantizer); the model rows.
     - Met: the model rows are met at every corner, and the tests pass (CI run of commit 69b5d67).
   * - M2
     - serious
     - In a command bench's own decks ngspice does not expand ``$ROOT`` inside the quoted d_cosim library path, so the first agreement run had no logic and no codes.
     - The bench writes the project's includes out in its decks, as signoff does, and a d_cosim load failure fails the run.
     - ``agreement.worst_lsb`` at every corner.
     - Met: 0, 1, 0 and 1 LSB (tt, ss, ss_hot, ff) in the CI run of commit 69b5d67.
   * - M3
     - lesser
     - The written-out decks kept the leaves' own files beside the corner's netlist, so each leaf was defined twice, and the MDAC core could come from its schematic.
     - The files of the configuration's leaves are left out, so the MDAC core comes from its extracted netlist.
     - ``model`` and ``agreement`` benches, which list the MDAC core with its layout.
     - Done on commit 08dd0fa.
   * - M4
     - lesser
     - The flow's Yosys reader stops at the return statements of ``clamp_code``, and ABC took the 500 ns period as 500 ps.
     - Synthesis reads the RTL with slang, and ``ABC_CLOCK_PERIOD_IN_PS`` gives the period.
     - ``pnr`` bench (flow rows).
     - Met: 148.77 ns of setup slack, 0.112 ns of hold slack, no route violation, 5 % derate (CI run of commit 69b5d67).
