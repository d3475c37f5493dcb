Loop offset, attempt 2: the wider input pair alone
==================================================

The 120/1 input pair of attempt 1 was kept alone, with a VCMI_MDAC replica
matched to it, so that the restart holds.

Result: 3.51 mV of MDAC offset sigma and 1.68 mV for the SHA, a loop offset of
-27.6 to +30.0 mV at 3 sigma of 20 samples (``signoff sim
signoff/seicycle.toml offset --corner tt --samples 20``). Kept. In the sign-off
run the row reads -27.6 to +19.6 mV against +-20 mV.
