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
     - 59.2 deg
     - 57.7 deg
     - 47.3 deg
   * - PSRR at 100 kHz, 20 mA
     - 20.5 dB, missed
     - 40.5 dB
     - 40.5 dB
   * - dropout at 20 mA, -20 and 85 C
     - 104.1 mV
     - 79.4 mV
     - 84.2 mV
   * - current limit, -20 and 85 C
     - 43.1 to 46.1 mA
     - 31.8 to 34.6 mA
     - 25.7 to 27.4 mA, missed
   * - current 50 us into a 5 ohm short
     - 55.5 mA, missed
     - 38.9 mA
     - 36.3 mA
   * - limit loop margin
     - 54.5 deg
     - 55.8 deg
     - 56.1 deg
   * - local loops' margin
     - 71.1 deg
     - 72.9 deg
     - 74.4 deg
   * - quiescent current, no load
     - 105.7 uA
     - 118.7 uA
     - 75.6 uA
   * - output error at no load in the quiescent-current window
     - 0.1 mV
     - 33.4 mV, missed
     - 0.3 mV
   * - bias_ok rising and falling thresholds
     - 1.50 V, 1.31 V
     - 1.49 V, 1.29 V
     - 1.49 V, 1.30 V
   * - comparator, 1 mV decisions and 1.34 V supply
     - right, 52 ns
     - right, 19 ns
     - right, 31 ns
   * - trim DAC LSB
     - 30.9 nA
     - 31.3 nA
     - 31.3 nA
   * - limiter block bench: soft-start slope just above VREF
     - 12.1 mV/us
     - 8.3 mV/us
     - 7.6 mV/us
   * - limiter block bench: trip with stand-ins for the driver and amplifier
     - 53.3 mA
     - 38.4 mA
     - 35.1 mA

Five cases miss a row or come near one and stand in the pending list. The supply rejection at
ss with resistors low (20.5 dB) is the slow_cold case of the psrr row with less loop gain. The
trip follows R_lim against the transistors, so resistors low at ss raise it to 46.1 mA, where
the 5 ohm short draws 55.5 mA, and resistors high at ff lower it to 25.7 mA. With no load at ff,
85 C and 1.62 V the pass device's leakage lifts VOUT 33 mV. The soft-start current is VREF
over R_ss, so resistors low at ss give 12.1 mV/us, which would charge 1 uF at
about 24 mA during the ramp, above the 21 mA of ``wake_inrush``; the wake-up itself is not run at
the crossings. The limiter's block bench runs its limiter with stand-ins for the driver and the
amplifier; its trip is not the whole regulator's. The figures are from one ``make
crossings`` run on the netlists of the cascode line, the wider n1 mirror and the plate's
transmission gate, except the limit's rows and the limiter block bench's trip, which come from
a run of those two benches at the crossings after the limit amplifier's loads became 1/1 um.
