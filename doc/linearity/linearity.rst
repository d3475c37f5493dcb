Linearity of model with the nominal parameters of commit 08dd0fa, tt
====================================================================

Written by ``make linearity`` (``python -m seicycle.linearity``), not by hand. Code histogram of 262144 samples from build/linearity/records/histogram.codes, sine offset 0.265 LSB and amplitude 524.32 LSB. Spectrum of 8192 samples holding 1021 cycles from build/linearity/records/fft.codes. DNL and endpoint INL cover codes 1 to 1022.

==================  ==========
figure              value
==================  ==========
dnl_max_lsb         0.1634
dnl_min_lsb         -0.1216
inl_max_lsb         0.1525
inl_min_lsb         -0.1435
missing_codes       0
sndr_db             59.14
sfdr_db             85.43
enob                9.532
signal_dbfs         -0.4925
sine_offset_lsb     0.2653
sine_amplitude_lsb  524.3
==================  ==========

Missing codes: none.

.. image:: histogram.png

.. image:: dnl.png

.. image:: inl.png

.. image:: spectrum.png
