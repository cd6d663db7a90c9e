The wake-up with eight samples, from ``make samples-corners`` on the schematic:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - slow_cold
     - fast_hot
   * - output error after calibration (``vout_error_mV``)
     - 5.5 to 15.2 mV, sample 7 missed
     - 4.4 to 9.3 mV
   * - raw offset at VOUT (``raw_offset_mV``)
     - 0.6 to 8.7 mV
     - -0.3 to 8.8 mV
   * - trim code
     - 19 to 25
     - 28 to 31
   * - logic's code against the DC search
     - 0 to 1
     - 0 to 1
   * - enable to 1% (``t_ready_us``)
     - 123.0 to 151.4 us, all missed
     - 83.1 to 87.0 us
   * - error after a warm re-enable (``rewake_peak_mV``)
     - 18.0 to 27.4 mV, all missed
     - 4.7 to 13.8 mV
   * - peak supply current from EN (``peak_supply_mA``)
     - 18.3 to 19.1 mA
     - 25.8 to 27.6 mA, all missed
   * - settledness (``settle_mV``)
     - 0.56 to 1.02 mV, all missed
     - 0.77 to 1.84 mV, all missed

The misses are those of the typical corner's rows (startup_time, rewake_error, wake_inrush,
wake_settling), larger at slow_cold, and one sample's output error of 15.2 mV at slow_cold, which
the pending list carries.

The limit with eight samples at both temperature ends, from the same target:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Trip
     - 5 ohm short
     - Limit loop margin
   * - slow_cold, -20 C
     - 31.8 to 35.9 mA
     - 39.7 to 44.3 mA
     - 51.3 to 62.4 deg
   * - slow_cold, 85 C
     - 29.5 to 33.4 mA, two samples missed
     - 34.7 to 39.1 mA
     - 55.5 to 64.1 deg
   * - fast_hot, -20 C
     - 36.9 to 41.1 mA
     - 45.9 to 50.5 mA, one sample over 50 mA
     - 42.4 to 62.0 deg, one sample under 45 deg
   * - fast_hot, 85 C
     - 35.8 to 40.2 mA
     - 42.0 to 46.7 mA
     - 49.0 to 61.0 deg

The trip is centred low because a 5 ohm short draws 1.2 times it, so neither end has room for
the replica's mismatch at the extreme corners.
