seicycle datasheet
==================

seicycle is a 10-bit, 200 kS/s fully differential cyclic ADC for SKY130 at 1.8 V,
delivered as hard IP for MEMS and image-sensor readout. It has one channel. An
input SHA and one 1.5-bit MDAC recycle the residue ten times per sample, two
StrongARM comparators take a redundant digit in each 2 MHz clock cycle, and the
logic corrects the digits into the code. You supply the references, a 10 uA bias
current and the clock; the IP returns a 10-bit code with a VALID strobe.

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

Supply current
--------------

The IP draws current from every pin that you drive. At tt, 1.8 V and 200 kS/s
(``supply`` bench of the run named in the README):

.. list-table::
   :header-rows: 1

   * - Pin
     - Current (mA)
   * - VDD
     - 0.207
   * - IBIAS
     - 0.010
   * - VREFP
     - 0.0067
   * - VCM
     - 0.0002
   * - VREFN
     - 0.0067
   * - Total
     - 0.230

The reference currents are given by magnitude; VREFN sinks its current.

Switched bias
-------------

Each OTA's bias is cut while its own stage samples, and is restored in a fixed
order through current-delay cells at the start of its active phase. Every
branch of the SHA OTA has a series switch, its 40 uA tail (eight 5 uA units)
included. The MDAC OTA's input tail (30 uA, six 5 uA units) is not cut: while
the MDAC samples, it is steered into a dummy diode near the fold level, so the
pair and its common source keep their operating point. It is the whole of the
MDAC OTA's current while cut.

.. list-table::
   :header-rows: 1

   * - OTA
     - Always on (uA)
     - Switched (uA)
     - Share of always on
   * - SHA
     - 80.0
     - 39.3
     - 49.1 %
   * - MDAC
     - 145.4
     - 85.5
     - 58.8 %
   * - Both
     - 225.4
     - 124.7
     - 55.3 %

The figures are frame averages at tt from the ``saving`` bench of the run named
in the README, which holds the product's core and a copy with the OTAs' enables
tied on in one deck. The copy keeps its resets and common-mode refresh on their
phases.

Timing
------

The SHA samples VIN in phi2 of cycle 9, which starts a conversion. The digits
d1 to d10 are taken at the phi1e edges of cycles 0 to 9. The code is formed as
D = sum of dk 2^(10-k), CODE = clamp(floor((D + 1024) / 2), 0, 1023). After
RST_N is released, VALID stays low until the first whole conversion, and then
pulses once every ten cycles.

At power-up you can release RST_N 1 us after VDD has settled. With VDD, the
references and IBIAS ramped from 0 in 10 us, the first VALID code comes 21.6 to 22.1 us
after the ramp starts and equals the code of the same input three frames later,
at every corner (``power_up`` bench of the run named in the README).

Performance
-----------

You find every row with its limit and its figure at each corner in the README's
results table, from the sign-off run named above it. The curves below come from
the same run (``make datasheet`` plots them from ``build/signoff/seicycle``).
Every bench that holds the MDAC core runs on its extracted netlist; the other
blocks are schematics with estimated wire loads.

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
are silent in transient (row ``noise``, stretch). In the sign-off run of commit
c487bda, with the extracted MDAC core, it is 276.5 uV rms at tt and 223.3 to
325.1 uV across the four corners, above the 250 uV stretch goal at tt, ss_hot
and ff.

.. figure:: figures/residue.png

   MDAC residue settling after the bias restart on the extracted core, at each
   corner. Each curve is the largest distance, over the eight tests of the
   residue bench, between the residue and its value 240 ns after phi2 rises.
   The row reads the error at 200 ns.

Layout
------

.. figure:: figures/mdac_core_layout.png

   The drawn MDAC core, 92.7 um by 72.3 um. The 16 capacitor units (7.75 um MIM) sit in one
   common-centroid array inside a ring of dummy units, the two sides mirror
   images, with the switch column to its right.

