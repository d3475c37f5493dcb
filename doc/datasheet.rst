seicycle datasheet
==================

seicycle is a 10-bit, 200 kS/s fully differential cyclic ADC for SKY130 at 1.8 V,
delivered as hard IP for MEMS and image-sensor readout. It has one channel. An
input SHA and one 1.5-bit MDAC recycle the residue ten times per sample, two
StrongARM comparators take a redundant digit in each 2 MHz clock cycle, and the
logic corrects the digits into the code. Each OTA's bias is cut while its own
stage samples and is restored through current-delay cells at the start of its
active phase, which halves the OTAs' average current.

Design choices
--------------

* 10 bits with no calibration and no trim, so every figure is untrimmed.
* A 1.5-bit stage gives each cycle a redundant digit, so comparator offsets
  inside the 0.15 V threshold spacing leave the code exact.
* A 2 MHz clock gives ten cycles per sample at 200 kS/s.
* The references (VREFP, VCM, VREFN) and the 10 uA bias current come from
  outside the IP.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Type
     - Function
   * - VINP, VINN
     - analog in
     - differential input, 0.9 V common mode, full scale +-0.6 V differential
   * - VREFP, VCM, VREFN
     - analog in
     - references, 1.2 V, 0.9 V and 0.6 V
   * - IBIAS
     - analog in
     - bias current, 10 uA into the pin
   * - CLK
     - digital in
     - 2 MHz clock, 50 % duty; phi1 follows CLK high
   * - RST_N
     - digital in
     - active-low reset of the sequencer and the comparator latches
   * - CODE[9:0]
     - digital out
     - output code, offset binary, 512 at zero input
   * - VALID
     - digital out
     - high for one cycle when CODE holds a new conversion
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V, one domain for analog and logic

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.62 V to 1.98 V
   * - Temperature
     - -40 C to 85 C
   * - Full scale
     - 1.2 Vpp differential
   * - LSB
     - 1.172 mV differential
   * - Clock
     - 2 MHz, ten cycles per conversion
   * - Latency
     - one frame and one cycle from the sample to VALID

Timing
------

The SHA samples VIN in phi2 of cycle 9, which starts a conversion. The digits
d1 to d10 are taken at the phi1e edges of cycles 0 to 9. The code is formed as
D = sum of dk 2^(10-k), CODE = clamp(floor((D + 1024) / 2), 0, 1023). After
RST_N is released, VALID stays low until the first whole conversion, and then
pulses once every ten cycles.

Performance
-----------

The results table of the README lists every row with its limit and its figure at
each corner, from the sign-off run named above it. The curves below come from
the same run (``make datasheet`` plots them from ``build/signoff/seicycle``). All
figures are from the schematic with estimated wire loads; no block is drawn yet.

.. figure:: figures/levels.png

   Sixteen DC levels across full scale on the whole converter at each corner.
   Left, the distance of each code from the endpoint line; right, the distance
   from the ideal transfer, which shows the untrimmed offset and gain error.

.. figure:: figures/sine.png

   Spectrum of the 32-sample coherent sine at -0.5 dBFS and 68.75 kHz on the
   whole converter at tt. The record is short, so the SFDR is the worst of only
   16 bins and resolves spurs no finer than one bin.

The input-referred noise is an estimate from .noise of each phase
configuration, because ngspice has no periodic noise analysis and its devices
are silent in transient (row ``noise``, stretch).
