MDAC restart, attempt 3: the input tail cut
===========================================

A series switch (W = 24 um) cut the MDAC OTA's input tail while PH1 was high,
with the pair's common source held at a follower replica of its level until
EN1, and the tail restarting at PH1 falling into the dummy diode.

Result, from ``signoff sim signoff/seicycle.toml BENCH --corner C [--samples N]``:
the restart took 29.3, 40.5 and 38.7 ns (tt, ss_hot, ff) against 27.7, 30.5 and
38.2 ns before, and the saving improved to 49.1 % for the MDAC. In sample 3 of
the offset bench's 20 mismatch draws at tt, however, the MDAC no longer
regulated after its restart (residues from -0.58 to +0.62 V for a held value of
0.3 mV). Withdrawn, and the steering into the dummy diode restored.

The row as it stands: 31.3, 29.7, 42.5 and 29.2 ns (tt, ss, ss_hot, ff) in the
sign-off run, against 30 ns.
