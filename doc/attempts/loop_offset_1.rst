Loop offset, attempt 1: a longer MDAC first stage
=================================================

The MDAC OTA's input-referred offset had 3.84 mV of sigma over 20 samples, with
the input pair (2.8 mV), the top sources (1.5 mV) and the folding sinks (1.2 and
0.95 mV) as its largest terms. A 120/1 input pair with 2 um long sinks, top
sources, diode loads and references was tried.

Result: 2.40 mV of offset sigma, but the restart went to 69 to 140 ns and the
common-mode margin at ff to 44.97 degrees (``signoff sim signoff/seicycle.toml
BENCH --corner C``). Only the pair was kept.
