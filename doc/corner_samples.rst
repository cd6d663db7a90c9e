The wake-up with eight samples, from ``make samples-corners`` on the schematic:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - slow_cold
     - fast_hot
   * - output error after calibration (``vout_error_mV``)
     - 1.3 to 7.4 mV
     - 1.1 to 8.2 mV
   * - raw offset at VOUT (``raw_offset_mV``)
     - -3.4 to 10.6 mV
     - -3.4 to 10.0 mV
   * - trim code
     - 19 to 33
     - 24 to 33
   * - logic's code against the DC search
     - 1 in every sample
     - 0 to 1
   * - enable to 1% (``t_ready_us``)
     - 110.6 to 115.1 us
     - 94.4 to 97.4 us
   * - error after a warm re-enable (``rewake_peak_mV``)
     - 1.5 to 7.5 mV
     - 2.0 to 7.6 mV
   * - peak supply current from EN (``peak_supply_mA``)
     - 15.9 to 17.0 mA
     - 19.0 to 19.9 mA
   * - settledness (``settle_mV``)
     - 0.24 to 0.37 mV
     - 0.30 to 0.67 mV, sample 8 over 0.5 mV

This record is from the netlists with the n1 cascodes on their own line, the wider PMOS side of
the n1 mirror and the C_M plate held through a transmission gate. Every figure is met in every
sample at both corners but one: in sample 8 at fast_hot VOUT still moves 0.67 mV over the last
10 us of the 160 us window after the warm re-enable, the light-load loop's slow settling of the
``mode_settling`` row; it stands in the pending list. The raw offsets of samples 2 and 4 (8.4
and 10.6 mV at slow_cold) are read in regulation, where the boost units carry no current, and
the search trims the boost units' mismatch in with the rest (finding R2 of the design review):
the output error after calibration of sample 2 is 7.4 mV at slow_cold and 8.2 mV at fast_hot.

The limit with eight samples at both temperature ends, from the same target:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Trip
     - 5 ohm short
     - Limit loop margin
   * - slow_cold, -20 C
     - 32.3 to 35.7 mA
     - 40.5 to 44.2 mA
     - 51.2 to 59.3 deg
   * - slow_cold, 85 C
     - 29.7 to 32.2 mA, under 30 mA in samples 3 and 4
     - 35.6 to 38.5 mA
     - 52.7 to 59.7 deg
   * - fast_hot, -20 C
     - 36.2 to 39.3 mA
     - 45.6 to 49.4 mA
     - 47.2 to 56.2 deg
   * - fast_hot, 85 C
     - 33.6 to 36.4 mA
     - 41.3 to 44.4 mA
     - 48.1 to 55.4 deg

The trip is centred low because a 5 ohm short draws 1.2 times it, so neither end has room for
the replica's mismatch at the extreme corners. This record is from the netlist with the limit
amplifier's 1/1 um loads; with the 0.42/0.5 um loads before them, one sample had 34.7 deg of
margin at fast_hot and -20 C and a short of 51.3 mA (the failure notes, limit loop margin in one
mismatch sample). The trip's spread in samples fell from 1.3 to 1.7 mA sigma to 0.9 to 1.3 mA.
The netlist's new devices shift the kit's mismatch draws, so the samples are not those of the
wake-up's record above or of earlier records. The trip of 29.97 and 29.74 mA in samples 3 and 4
at slow_cold and 85 C stands in the pending list.
