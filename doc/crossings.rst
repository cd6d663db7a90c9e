Figures from ``make crossings`` on the schematic, the worst over each bench's loads and
temperatures:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - ss_cold_low
     - ff_hot_lowvin
     - ff_cold_high
   * - phase margin, 0.1 to 20 mA
     - 59.9 deg
     - 57.8 deg
     - 47.2 deg
   * - PSRR at 100 kHz, 20 mA
     - 20.5 dB, missed
     - 40.1 dB
     - 40.5 dB
   * - dropout at 20 mA, -20 and 85 C
     - 116.9 mV
     - 77.7 mV
     - 65.3 mV
   * - current limit, -20 and 85 C
     - 42.9 to 46.3 mA
     - 33.8 to 35.7 mA
     - 28.1 to 29.1 mA, missed
   * - current 50 us into a 5 ohm short
     - 55.6 mA, missed
     - 44.9 mA
     - 37.3 mA
   * - limit loop margin
     - 58.0 deg
     - 60.1 deg
     - 58.4 deg
   * - local loops' margin
     - 71.1 deg
     - 72.9 deg
     - 74.4 deg
   * - quiescent current, no load
     - 106.0 uA
     - 118.2 uA
     - 75.2 uA
   * - output error at no load in the quiescent-current window
     - 3.7 mV
     - 35.0 mV, missed
     - 2.5 mV
   * - bias_ok rising and falling thresholds
     - 1.49 to 1.50 V, 1.29 to 1.31 V
     - as at ss_cold_low
     - as at ss_cold_low
   * - comparator, 1 mV decisions and 1.34 V supply
     - right, 52 ns
     - right, 19 ns
     - right, 31 ns
   * - trim DAC LSB
     - 30.9 nA
     - 31.3 nA
     - 31.3 nA

Four cases miss a row and stand in the pending list. The supply rejection at ss with resistors
low (20.5 dB) is the slow_cold case of the psrr row with less loop gain. The trip follows R_lim
against the transistors, so resistors low at ss raise it to 46.3 mA, where the 5 ohm short
draws 55.6 mA, and resistors high at ff lower it to 28.1 mA. With no load at ff, 85 C and 1.62 V
the pass device's leakage lifts VOUT 35 mV. The limiter's own block bench did not run at the
crossings, because its soft-start measurement expects the reset to ground that the block no
longer has.
