Design failures
===============

Each entry gives what was seen, its cause, and the change that cured it. Figures come from
schematic simulations made while designing, one bench at one corner with ``signoff sim`` or a
block deck, at the corner named; they are not sign-off figures.

Loop and gate drive
-------------------

The regulator did not regulate at slow_cold and 20 mA
   The operating point settled with VOUT near 0.2 V. A super source follower (follower current
   mirrored tenfold onto the gate) had replaced the plain follower, and its floor is the NMOS
   mirror diode's VGS plus the follower's saturation voltage, about 0.72 V at ss and -20 C,
   above the 0.56 V that the pass device needs there. The plain follower came back as a wide
   lvt device (200/0.35) whose VSG at 20 uA is about 0.45 V at ss and -20 C.

The dropout pull-down was active in normal regulation
   At slow_cold it sank several microamperes at 0.1 mA, because its threshold was an NMOS
   diode's VGS less an lvt PMOS threshold, which moves by 0.2 V over the corners. The detector
   is now an lvt PMOS matched to an lvt diode from the same node, so it conducts only once n2
   comes within a few tens of millivolts of ground at every corner.

The pass gate could not turn the pass device off at ff and 85 C
   With l = 0.15 um the 6.4 mm device leaked about 100 uA at a VSG of 0.15 V, more than the
   0.1 mA minimum load, and VOUT rose to 1.227 V. The pass device now uses l = 0.18 um.

Phase margin of 40 degrees at 0.1 mA, ff and 85 C
   The integrator path through n1 and C_M stayed stronger than the ff3 path up to the light-load
   crossover. The load currents were then divided by 32 on their way to n1, and R2 grew from
   300 kohm to 500 kohm, which raises the ff3 gain. The margin at that point went to 54 degrees.
   Both values changed again later (below).

VOUT rose at 12 mV/us when the gate driver was enabled
   The slew of VOUT is the current available at n1 over C_M, because C_M ties n1 to VOUT. With
   20 pF and 0.25 uA it fell below the 20 mV/us of the soft-start ramp. C_M is now 10 pF, which
   gives 25 mV/us at the same division.

VOUT settled slowly after the soft-start ramp
   About 35 mV were left 50 us after the ramp, decaying with a time constant near 100 us. During
   the ramp the pass device carries the 20 mA that charges the output capacitor, and the
   integrator through n1 takes over that shift of the gate; once the ramp ends it unwinds only as
   fast as its crossover with the ff3 path allows. FF3 now runs at twice the current (gm near
   400 uS) and the division into n1 went from 32 to 9, which leaves about 14 mV at tt 110 us
   after the ramp started, at a light-load margin of 48 degrees at ff and 85 C.

Calibrated output 44 mV off in a mismatch sample
   The trim code matched the DC search, yet VOUT missed 1.2 V. The n1 mirrors (0.5/2 um) differ
   from sample to sample by tens of per cent, and the search sees them only in part, because
   seven boost units take most of the current in calibration. The mirrors are now 3.5/16 um and
   the boost units 28.5/16 um.

Dropout of 252 mV at tt and -20 C
   The dropout pull-down did not conduct: its detector's drain sat on an NMOS diode whose VGS at
   -20 C exceeded the lvt reference that feeds the detector's source. The diode and the
   pull-down are now lvt devices, and the dropout at that point is 82 mV.

Quiescent current of 128 uA at tt
   The comparator's latch sat at its metastable operating point with both outputs mid-rail, and
   the second stage's sink ran at 7 uA. The bench now gives the comparator one strobe, as the
   search does, and the sink runs at 4.5 uA, just above the 4 uA that R2 draws with n2 at ground.

Supply rejection of 25 dB at 100 kHz
   The bias currents moved by 21% per volt of VIN at DC and 31% per volt at 100 kHz, and the
   second stage's sink, set from the bias, moved n2 by the product of that current and R2. The
   bias core and its output sinks were cascoded and the core's bias node filtered, which brought
   the sensitivity to about 1.2% per volt at 100 kHz and the supply rejection to 39 dB at tt.

Phase margin at slow_cold and 20 mA
   The margin was 26 degrees with a crossover near 510 kHz. At VIN 1.62 V the pass device's
   output conductance is near 0.4 S, so the output pole lies near 70 kHz rather than at the load,
   and the N2 pole follows below the crossover. Three attempts were made:

   1. C_F 0.5 pF, R2 500 kohm: 26.5 degrees.
   2. C_F reduced to 0.1 pF, which lifts the N2 pole: 35.4 degrees.
   3. R2 reduced to 400 kohm as well, which lowers the flat gain: 38.2 degrees, with 48 degrees
      left at 0.1 mA at ff and 85 C.

   The row stays open at 38.2 degrees. A pass device with less output conductance at 0.4 V
   across it, or a flat gain that falls with the pass device's gain, is the next step.

The trim code at slow_cold was 11 codes below the DC search's
   The search cleared bit 4 although the code of the DC search (26) lies above 16. Two causes
   were found. The bias overshot to 5.5 times its value just after EN, because the start-up
   device charged the 23 pF on the core's gate line past its operating point; it is now 3/0.5 um,
   and the master current is within 2% 5 us after EN at every corner. The boost units' gates
   (4 pF) reached the load diodes through 0.42 um switches, so they lagged each trial by several
   hundred nanoseconds; the switches are now 8 um transmission gates. Trials within two codes of
   the balance still need more than one clock at ss and -20 C, because the code's current of 30 nA
   must move n1 over about 0.6 V. The strobe now rises half a clock into each decision clock,
   which gives 750 ns, and the code stayed two above the DC search's; that case stays open.

The first ringing measure read the recovery
   Peak-to-peak VOUT over the last 10 us after the second step read 1.02 mV at ff and 85 C,
   which was the monotonic recovery of the integrator. The bench now subtracts the change across
   the window, so that only ringing remains.

Supply current in shutdown
--------------------------

Stage two drew 9 uA with EN low
   n1 floats once the bias is off, and it floated high, so the second stage conducted through
   its degeneration resistor. The resistor now returns through an NMOS on the stage's own bias
   line, which is off without bias.

The soft-start loop drew 1 uA with EN low
   VREF stays up in shutdown, so the follower that forces VREF across R_ss kept conducting. Its
   gate is now parked at ground with EN low.

Bias and current limiter
------------------------

The bias sinks rose 12% per 0.5 V of VIN
   Channel-length modulation in the l = 2 um NMOS sinks and the core's PMOS mirror. Both were
   made l = 4 um, and later cascoded.

Rising threshold of 1.54 V at slow_cold
   The transmission gate that selected the divider tap was nearly off with a 0.6 V source at
   -20 C. A PMOS at the VIN end now shorts the top two of fifteen divider units once bias_ok is
   high, giving taps of 6/15 rising and 6/13 falling.

Shutdown current of 300 nA at ff and 85 C in the bias block
   Minimum-length PMOS devices of 1 to 2 um each leaked 50 to 95 nA. The logic PMOS devices are
   0.42/0.5 um and the lvt mirrors were narrowed, giving 6 nA.

The sense node ended 60 mV above VOUT
   The cascode's amplifier was a five-transistor OTA, whose output cannot go below its tail.
   It is a symmetrical OTA now.

The limit loop had 38 degrees of margin
   The integrating zero of the limit amplifier sat too high, and a mirror pole lay near 6 MHz.
   The loads are 0.42/0.5 um, the tail 0.125 uA, and the zero is set by 100 kohm and 1.8 pF.

A hard short held 0.7 A for 16 us
   lim needs about 20 us to integrate down from VIN. An NMOS on a tap of R_lim now pulls lim
   down during a heavy overload, and the current returns below 60 mA within 0.5 us.

The bias outputs moved 6 to 10% per volt at 1 MHz after cascoding
   The start-up detector on the core's gate line coupled ripple into it, and the large core
   device amplified charge through the core's positive feedback. The detector moved to the
   cascode bias, the cascodes are small, and the core's gate line carries 23 pF.

Comparator and trim DAC
-----------------------

Decisions followed the previous decision
   The input pair's channel, present only after a decision, held about 8 mV on the 5 Mohm input
   for the next cycle. A dummy pair driven by the NOR of the outputs cancels that charge.

-1 mV decisions failed at tt after the pair grew
   The turn-on kick moved the 0.5 pF input by 1.2 mV but the 2 pF reference by only 0.3 mV. The
   reference now enters through 200 kohm and 0.59 pF inside the comparator.

Calibration logic
-----------------

The search ran at twice its rate in co-simulation
   With thresholds of 0.35 and 0.65 of the supply, the clock passed through an unknown level on
   every edge, and Verilog counts 0 to x and x to 1 as two rising edges. The clock has its own
   bridge with one threshold at half the supply.

A second analysis hung the co-simulation
   Icarus cannot restart, so a deck with a transient card and a run command in its control block
   hung. Each deck with the logic runs one analysis, and the DC trim search runs in a deck of its
   own beside the wake-up.
