The wake-up with eight samples, from ``make samples-corners`` on the schematic:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - slow_cold
     - fast_hot
   * - output error after calibration (``vout_error_mV``)
     - 1.4 to 11.1 mV
     - 1.9 to 10.1 mV
   * - raw offset at VOUT (``raw_offset_mV``)
     - -3.0 to 4.6 mV
     - -2.6 to 4.8 mV
   * - trim code
     - 25 to 33
     - 27 to 35
   * - logic's code against the DC search
     - 0 to 2, sample 6 off by 2
     - 0 to 1
   * - enable to 1% (``t_ready_us``)
     - 106.5 to 121.0 us, over 120 us in sample 3
     - 91.9 to 96.7 us
   * - error after a warm re-enable (``rewake_peak_mV``)
     - 1.9 to 12.9 mV
     - 2.5 to 10.2 mV
   * - peak supply current from EN (``peak_supply_mA``)
     - 16.4 to 17.1 mA
     - 19.3 to 19.9 mA
   * - settledness (``settle_mV``)
     - 0.25 to 0.57 mV, samples 3 and 8 over 0.5 mV
     - 0.35 to 0.81 mV, samples 1, 3, 7 and 8 over 0.5 mV

The output error after calibration and after a warm re-enable is met in every sample at both
corners, since the n1 sinks were cascoded. Four figures miss in single samples and stand in the
pending list: enable to 1% in sample 3 at slow_cold (121.0 us), the logic's code two from the DC
search in sample 6 at slow_cold, and the settledness in two samples at slow_cold and four at
fast_hot. There VOUT still moves 0.5 to 0.7 mV over the last 10 us of the 160 us window after
the warm re-enable, and in sample 8 at fast_hot 0.8 mV at the end of the 1.98 V hold at 0.1 mA:
the light-load loop's slow settling of the ``mode_settling`` row.

The limit with eight samples at both temperature ends, from the same target:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Trip
     - 5 ohm short
     - Limit loop margin
   * - slow_cold, -20 C
     - 32.9 to 37.8 mA
     - 41.3 to 46.8 mA
     - 54.8 to 61.1 deg
   * - slow_cold, 85 C
     - 30.2 to 34.6 mA
     - 36.0 to 41.0 mA
     - 56.8 to 61.9 deg
   * - fast_hot, -20 C
     - 36.8 to 42.1 mA
     - 47.5 to 53.2 mA, over 50 mA in samples 1 and 2
     - 45.5 to 58.8 deg
   * - fast_hot, 85 C
     - 34.7 to 39.7 mA
     - 43.4 to 48.7 mA
     - 48.2 to 57.8 deg

The trip is centred low because a 5 ohm short draws 1.2 times it, so neither end has room for
the replica's mismatch at the extreme corners. The earlier record, on the netlist before the
n1 cascodes and the ss catch-up, had the trip down to 28.8 mA in two samples at slow_cold and
85 C.
