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
     - 57.0 deg
     - 58.0 deg
     - 47.4 deg
   * - PSRR at 100 kHz, 20 mA
     - 20.5 dB, missed
     - 39.9 dB
     - 40.4 dB
   * - dropout at 20 mA, -20 and 85 C
     - 120.0 mV
     - 81.5 mV
     - 67.8 mV
   * - current limit, -20 and 85 C
     - 42.2 to 46.4 mA
     - 32.2 to 34.8 mA
     - 26.3 to 27.8 mA, missed
   * - current 50 us into a 5 ohm short
     - 55.6 mA, missed
     - 44.9 mA
     - 37.3 mA
   * - limit loop margin
     - 56.5 deg
     - 57.1 deg
     - 54.2 deg
   * - local loops' margin
     - 71.1 deg
     - 72.9 deg
     - 74.4 deg
   * - quiescent current, no load
     - 106.6 uA
     - 118.4 uA
     - 75.5 uA
   * - output error at no load in the quiescent-current window
     - 6.7 mV
     - 34.8 mV, missed
     - 1.4 mV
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
against the transistors, so resistors low at ss raise it to 46.4 mA, where the 5 ohm short
draws 55.6 mA, and resistors high at ff lower it to 26.3 mA. With no load at ff, 85 C and 1.62 V
the pass device's leakage lifts VOUT 35 mV. The limiter's own block bench did not run at the
crossings: it still instantiates the limiter without its ``ramp`` port and expects the reset of
ss to ground that the block no longer has.
