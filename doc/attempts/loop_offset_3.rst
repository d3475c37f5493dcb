Loop offset, attempt 3: a stronger common-mode loop
===================================================

The first stage of attempt 1 was tried with a doubled error amplifier (20 uA),
the control hold kept until EN2, 2 pF on MDAC_VCMREF and references at three
times the current.

Result over 10 samples at tt: 1.92 mV of MDAC offset sigma against 2.77 mV for
the kept design. The restart took 25.3, 34.5, 22.5 and 60.0 ns (tt, ss, ss_hot,
ff) with a ringing common-mode loop at ff, and the OTA drew 30 uA more. Not
kept.
