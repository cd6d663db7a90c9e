Figures from one ``make crossings`` run with the error amplifier on its schematic, made before
the amplifier was drawn, before the limiter's low-voltage sink and limit amplifier took their
present sizes and before the divider's lead capacitor was added. The target has not been run on
the present netlists. The figures are the worst over each bench's loads and temperatures:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - ss_cold_low
     - ff_hot_lowvin
     - ff_cold_high
   * - phase margin, 0.1 to 20 mA
     - 59.2 deg
     - 53.0 deg
     - 47.2 deg
   * - PSRR at 100 kHz, 20 mA
     - 26.4 dB, missed
     - 40.5 dB
     - 40.6 dB
   * - loop gain at 100 kHz, 20 mA
     - 8.9 dB
     - 15.6 dB
     - 16.4 dB
   * - dropout at 20 mA, -20 and 85 C
     - 103.2 mV
     - 79.7 mV
     - 88.0 mV
   * - current limit, -20 and 85 C
     - 48.8 to 52.8 mA, missed
     - 36.2 to 39.9 mA
     - 29.5 to 32.4 mA, missed
   * - current 50 us into a 5 ohm short
     - 45.5 mA
     - 36.3 mA
     - 31.6 mA
   * - limit loop margin
     - 52.7 deg
     - 56.3 deg
     - 55.0 deg
   * - local loops' margin (sense, soft-start, sink)
     - 67.0 deg
     - 51.8 deg
     - 50.8 deg
   * - quiescent current, no load
     - 106.3 uA
     - 119.5 uA
     - 76.2 uA
   * - output error at no load in the quiescent-current window
     - 0.1 mV
     - 33.4 mV, missed
     - 0.3 mV
   * - dropout pull-down in regulation
     - 0.5 nA
     - 4.5 nA
     - 5.5 nA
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
     - 10.4 mV/us
     - 7.8 mV/us
     - 7.2 mV/us
   * - limiter block bench: trip with stand-ins for the driver and amplifier
     - 59.9 mA
     - 43.2 mA
     - 39.3 mA

Five cases miss a row or come near one and stand in the pending list. The supply rejection at
ss with resistors low (26.4 dB) is the slow_cold case of the psrr row with the sinks nearer their
knee: N2 sits at 124 mV, where the sinks load it with 10.9 uS against the feedforward's 5.8 uS.
The trip follows R_lim against the transistors, so resistors low at ss raise it to 52.8 mA at
-20 C and resistors high at ff lower it to 29.5 mA at 85 C; the 5 ohm short stays at most
45.5 mA. With no load at ff, 85 C and 1.62 V the pass device's leakage lifts VOUT 33 mV. The
soft-start current is VREF over R_ss, so resistors low at ss give 10.4 mV/us, which charges 1 uF
at about 21 mA during the ramp, the bound of ``wake_inrush``; the wake-up itself is not run at the
crossings. The dropout detector's dead zone has no margin at ss_cold_low (0.509 against its
0.509 uA sink). The limiter's block bench runs its limiter with stand-ins for the driver and the
amplifier and ramps the load at 0.3 mA/us, faster than the limit bench's sweep, so its trip is
not the whole regulator's.
