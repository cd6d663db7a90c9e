Design
======

kalstart regulates 1.2 V from a 1.62 to 1.98 V supply with a PMOS pass device driven by a
two-stage error amplifier through a source follower. Every figure on this page comes from the
schematic. Loop figures are those of the loop bench in the CI sign-off run reported in the
README; block figures come from the block benches in benches/ and from DC sweeps of the single
device, run while designing. The divider halves VOUT, so the loop holds
fb at the 0.6 V reference. Every enable starts with a search of the amplifier's offset trim, then
a soft-start ramp brings VOUT up, and the clock stops.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Block
     - Ports
     - Function
   * - pass_device
     - vin gate vout sense
     - pfet_01v8, 1600 fingers of 4/0.18 um (6.4 mm), and a 16-finger replica at ratio 100.
       20 mA at 0.2 V across it needs the gate at 0.31 V at ss and -20 C.
   * - error_amp
     - vin vss ref ss fb vout out ibias trimp trimn cal
     - Two stages and three feedforward paths (below). In calibration the divider tap is cut
       from the fb gate, the gate is tied to ref, the soft-start input is held off, C_M and C_F
       open, and 0.5 pF is switched onto N2 against the comparator's kickback.
   * - gate_driver
     - vin vss in gate ibias en lim
     - lvt source follower (200/0.35 um, well at its source) with a 20 uA pull-up, and a
       pull-down that engages only when N2 reaches ground, for dropout. Every pull-down current
       passes the enable device and the NMOS on ``lim``.
   * - current_limiter
     - vin vss sense vout vref ibias lim ss ss_rst en
     - The replica current is cascoded at VOUT, mirrored 10:1 and compared with VREF across
       R_lim. The soft-start current is VREF over R_ss, of the same resistor kind, into 5 pF.
   * - cal_comparator
     - vin vss inp inn clk q
     - StrongARM with an lvt PMOS pair and a NAND latch; no static current.
   * - trim_dac
     - vin vss ibias d5 d4 d3 d2 d1 d0 trimp trimn
     - Offset-binary current steering into the first-stage loads, 15.6 nA units.
   * - bias
     - vin vss en bias_ok ib_amp ib_drv ib_lim ib_dac vref
     - Cascoded constant-gm current in weak inversion with a start-up. bias_ok needs the master
       current above half its value and VIN above 1.49 V, and falls again only below 1.30 V.
   * - divider, vin_decap
     - vout fb vss; vin vss
     - Two 150 kohm res_high_po halves in a common-centroid string; 110 pF MOS capacitor with
       1.5 ohm in series, which damps the bond wire.

Calibration sequence
--------------------

The logic holds everything in reset while EN is low or bias_ok, synchronised through two flops,
is low. The counts below start at the clock edge on which the synchronised bias_ok rises.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - State
     - Clocks
     - Action
   * - settle
     - 0 to 6
     - cal high, the gate held at VIN, the amplifier's bias and trim settling
   * - search
     - 6 to 18
     - two clocks a bit, MSB first; the trial bit is set on the first edge, and the strobe
       rises half a clock into the second clock, so N2 has 750 ns before the comparator decides
   * - done
     - 18 to 19
     - ss_rst high for one clock, trim frozen
   * - ramp
     - from 19
     - cal low, CAL_DONE high, the logic's clock gated off

The search keeps a bit when the comparator finds N2 above VREF, because a higher code lowers N2.

Loop and compensation
---------------------

The 1 uF output capacitor integrates the pass device's current at every load, so a loop that
crosses unity near 1 MHz at 20 mA needs a gain from fb to the gate that stays flat up to a few
megahertz. That gain comes from FF3, a transconductor from fb straight into N2, whose load is a
400 kohm resistor to VIN. N2 has about 0.3 pF, so FF3 gives a flat gain of about 50 up to 1.5 MHz,
and the loop crosses at 725 kHz at 20 mA and 6.7 kHz at 0.1 mA at tt.

The main path provides the DC gain. The first stage's load currents reach N1 divided by 9, and
C_M (10 pF) from VOUT to N1 makes N1 an integrator, whose output is a degenerated second stage
into N2. The integrator's gain meets the FF3 path below the light-load crossover, which places
the left-half-plane zero of the TFF technique. FF1 and FF2 are a push-pull pair from fb into N3,
which is coupled to N2 through C_F and adds gain only at high frequency.

The follower's gate pole lies near 10 MHz. Because R2 returns N2 to VIN, the gate follows VIN at
100 kHz, so the pass device sees little of the supply ripple.

Differences from the plan
-------------------------

* The loop does not cross at 1.5 to 2 MHz at 20 mA. At the quiescent current of the budget the
  flat gain is limited by the GBW available at N2, and 725 kHz with 68 degrees of margin at tt
  meets the load-step and PSRR rows.
* The main path is divided by 9 into N1, and the last part of the soft-start's settling is set by
  the integrator. At the typical corner VOUT is within 1% 105 us after EN.
* The pass device is 6.4 mm at l = 0.18 um rather than 2 to 3 mm at 0.15 um, because the
  follower cannot take the gate below about 0.5 V at ss and -20 C and the shorter device leaks
  more than the 0.1 mA minimum load at ff and 85 C.
