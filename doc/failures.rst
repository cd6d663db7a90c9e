Design failures
===============

Each entry gives what was seen, its cause, and the change that cured it. Figures come from
schematic simulations at the corner named.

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
   crossover. The load currents now reach n1 divided by 32, and R2 grew from 300 kohm to
   500 kohm, which raises the ff3 gain. The margin at that point went to 54 degrees.

VOUT rose at 12 mV/us when the gate driver was enabled
   The slew of VOUT is the current available at n1 over C_M, because C_M ties n1 to VOUT. With
   20 pF and 0.25 uA it fell below the 20 mV/us of the soft-start ramp. C_M is now 10 pF, which
   gives 25 mV/us at the same division.

Supply current in shutdown
--------------------------

Stage two drew 9 uA with EN low
   n1 floats once the bias is off, and it floated high, so the second stage conducted through
   its degeneration resistor. The resistor now returns through an NMOS on the stage's own bias
   line, which is off without bias.

The soft-start loop drew 1 uA with EN low
   VREF stays up in shutdown, so the follower that forces VREF across R_ss kept conducting. Its
   gate is now parked at ground with EN low.
