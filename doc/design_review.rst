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
     - Met: 0.0294 % worst, at ff (signoff run on commit 108b169). The model rows are pending.
   * - R2
     - With gm2 = 180 uS the MDAC settles in 209 ns after the restart, and the Miller zero leaves 44 degrees of margin.
     - Second pole at 2.9 beta GBW or more (gm2 about 270 uS), nulling resistor in series with Cc.
     - ``residue.error_lsb`` at every corner; ``loop_mdac.dm_pm_deg`` and ``loop_mdac.cm_pm_deg``.
     - Met: residue 0.057 LSB worst (ff), margins 78.3 and 68.2 degrees worst (ff) (signoff run on commit 108b169).
   * - R3
     - Counting the OTA's excess noise factor, input noise reaches 206 uV at 27 C and 225 uV at 85 C, so the 59 dB stretch row has almost no margin.
     - The excess noise factor of each OTA is taken from .noise.
     - ``noise.input_estimate_uv`` (stretch); model SNDR rows.
     - No figure: at tt the noise bench printed 277 uV with gamma 1.73 (SHA) and 4.61 (MDAC), but failed its own band check, 2.45 % of the SHA sampling term in the top decade against 2 % (signoff run on commit 108b169). Stretch, so it gates nothing.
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
     - Not yet covered: the logic bench and the Icarus reset test are pending.
   * - R9
     - The comparators give a thermometer code, but the plan mapped (1, 1) to d = 0, so +0.45 V saturates the residue.
     - One truth table, d = CMP_HI + CMP_LO - 1, with (1, 0) mapped to 0.
     - ``decode.wrong_controls`` (project row ``decode``); the levels row; the logic bench.
     - Met: no wrong control at any corner, and the planted swapped-reference fault fails the decode row (signoff run on commit 108b169). The logic bench is pending.
   * - R10
     - The untrimmed loop offset, 2.35 Vos_sha + 2.22 Vos_mdac, reaches 13.7 mV with 3 mV in each OTA, and a -0.1 dBFS sine then clips (SFDR 62.7 dB).
     - Loop offset budget 20 mV at 3 sigma; the model rows take the worst amplitude from -0.5 to -2 dBFS with the mismatch offsets.
     - ``offset.loop_mv`` (project row ``loop_offset``, 20 samples); model rows.
     - Missed: -27.6 to +30.0 mV at 3 sigma (signoff run on commit 108b169), pending. The model rows are pending.
   * - V1
     - At full-scale inputs the residue equals the reference for any Cs/Cf ratio, so a residue bench driven only there cannot see a ratio error. A 2 fF layout parasitic across each 500 fF Cs gives 1.5 LSB of error just above the 0.15 V threshold, and 0.2 % of gain error.
     - The residue bench also applies inputs just inside and just outside both thresholds with the matching digit, and reports the worst error over all of them.
     - ``residue.error_lsb`` with ``residue.error_threshold_lsb`` beside it; on the extracted core once it is drawn.
     - 0.029 LSB worst near the thresholds (ff) on the schematic (signoff run on commit 108b169). The extracted core is pending.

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
     - Extracted residue and gain benches, once the core is drawn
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
