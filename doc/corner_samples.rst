The wake-up with eight samples, from ``make samples-corners`` on the schematic:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - slow_cold
     - fast_hot
   * - output error after calibration (``vout_error_mV``)
     - 6.5 to 16.6 mV, sample 7 missed
     - 1.7 to 9.2 mV
   * - raw offset at VOUT (``raw_offset_mV``)
     - -0.4 to 7.8 mV
     - -0.6 to 7.0 mV
   * - trim code
     - 19 to 25
     - 26 to 31
   * - logic's code against the DC search
     - 0 to 1
     - 0
   * - enable to 1% (``t_ready_us``)
     - 105.8 to 122.5 us, over 120 us in the slowest sample
     - 91.1 to 99.3 us
   * - error after a warm re-enable (``rewake_peak_mV``)
     - 8.6 to 17.4 mV, sample 7 missed
     - 4.7 to 13.9 mV
   * - peak supply current from EN (``peak_supply_mA``)
     - 15.8 to 17.2 mA
     - 18.9 to 20.1 mA
   * - settledness (``settle_mV``)
     - 0.32 to 0.43 mV
     - 0.55 to 1.51 mV, all missed

At fast_hot the settledness misses in every sample, as on nominal devices: after the 0.36 V
supply step N1 moves at the integrator's pace. Sample 7 at slow_cold has the largest raw offset
of the draw; its calibrated output is 16.6 mV off and its re-enable 17.4 mV, the part of its
offset that the search does not see (finding R2 of the design review). The pending list carries
these misses.

The limit with eight samples at both temperature ends, from the same target:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Trip
     - 5 ohm short
     - Limit loop margin
   * - slow_cold, -20 C
     - 31.9 to 35.7 mA
     - 39.8 to 43.7 mA
     - 57.2 to 61.5 deg
   * - slow_cold, 85 C
     - 28.8 to 32.5 mA, two samples missed
     - 34.6 to 38.1 mA
     - 58.7 to 62.2 deg
   * - fast_hot, -20 C
     - 35.5 to 39.6 mA
     - 46.0 to 50.2 mA, one sample over 50 mA
     - 49.8 to 59.4 deg
   * - fast_hot, 85 C
     - 33.7 to 37.1 mA
     - 42.1 to 45.8 mA
     - 51.2 to 58.1 deg

The trip is centred low because a 5 ohm short draws 1.2 times it, so neither end has room for
the replica's mismatch at the extreme corners.
