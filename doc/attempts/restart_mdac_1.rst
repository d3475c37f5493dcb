MDAC restart, attempt 1: the restart path reworked
==================================================

The first cut of the MDAC OTA restarted in 28.2 ns at tt, 48.1 ns at ss, 41.1 ns
at ss_hot and 68.6 ns at ff. The common-mode control hold became an LVT
transmission gate, the input tail was steered into a dummy diode while cut in
place of floating, each cascode line got 4 pF of its own, the clamp replica's
driver unit was made 12 % wider, and the sense network was rebalanced (0.3 pF
sense capacitors, reset switches twice as wide, a charge-return capacitor from
EN2).

Result: 27.7, 27.0, 30.5 and 38.2 ns (tt, ss, ss_hot, ff), from ``signoff sim
signoff/seicycle.toml restart_mdac --corner C``. The row stays missed at ss_hot
and ff. At ff VCMI_SHA jumps by 36 to 60 mV at the start of phi2 and pulls the
MDAC outputs through the SHA's sampling capacitors. Kept. The MDAC section of
the design notes gives the details.
