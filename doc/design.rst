Design
======

kalstart regulates 1.2 V from a 1.62 to 1.98 V supply with a PMOS pass device driven by a
two-stage error amplifier through a source follower. The divider halves VOUT, so the loop holds
fb at the 0.6 V reference. Every enable starts with a search of the amplifier's offset trim,
then a soft-start ramp brings VOUT up from wherever it is, and the clock stops. Every bench
simulates the error amplifier extracted from its layout and the other blocks from their
schematics, and so does every figure on this page unless it says otherwise. Row figures are
those of the sign-off run reported in the README. The loop table and the corner samples come
from the make targets named with them, run on the same netlists, and the crossings from an
earlier run described with them.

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
   * - error_amp
     - vin vss ref ss fb vout out ibias trimp trimn cal ramp lim en
     - Two stages and three feedforward paths (below). In calibration the divider tap is cut
       from the fb gate, the gate is tied to ref, the soft-start devices are cut at their
       drains, the opened plate of C_M is held by a replica of stage two and its loads at the
       level where N2 leaves the pass device just on, that of C_F at VIN, and 0.5 pF is
       switched onto N2 against the comparator's kickback. During the ramp the current on ``ramp`` is taken out of N1, and
       while the limiter pulls ``lim`` down both N1 currents are cut. A gated supply
       feedforward into N2 sets the supply rejection at slow_cold.
   * - gate_driver
     - vin vss in gate ibias en lim
     - lvt source follower (200/0.35 um, well at its source) with an 11 to 22 uA pull-up, and a
       dead-zone dropout pull-down that conducts only once N2 falls below about 115 mV. Every
       pull-down current passes a slow enable device and the NMOS on ``lim``.
   * - current_limiter
     - vin vss sense vout vref ibias lim ss ss_rst en cal, three probe pairs, ramp
     - The replica current is cascoded at VOUT, mirrored 10:1 and compared with VREF across
       14 kohm. Below the cascode's reach (VOUT under about 0.63 V) a low-voltage sink, driven
       by a pair of sense against VOUT, takes the replica's current straight from sense, so the
       replica keeps the main device's VSD in a short. The sink's copy is sized to match the
       trip path at 1.98 V and reads about 1.12 times it at 1.62 V, so at slow_cold the limited
       current falls by up to a tenth as VOUT passes from 0.62 to 0.50 V (1 ms load sweeps
       while designing). The soft-start current is VREF over R_ss,
       of the same resistor kind, into about 6 pF of native NMOS gates returned to VSS, and
       three copies of it leave on ``ramp`` while ss is below vref.
       While ``ss_rst`` is high, ss is held on a tap of VOUT, so the ramp starts from the
       present output; with a charged output the tap is lifted about 0.1 V above VREF in the
       two clocks before the ramp. The three local loops are broken at probe pairs that the level above joins.
   * - cal_comparator
     - vin vss inp inn clk q
     - StrongARM with an lvt PMOS pair and a NAND latch; no static current.
   * - trim_dac
     - vin vss ibias d5 d4 d3 d2 d1 d0 trimp trimn
     - Offset-binary current steering into the first-stage loads, 15.6 nA units.
   * - bias
     - vin vss en bias_ok ib_amp ib_drv ib_lim ib_dac vref
     - Cascoded constant-gm current in weak inversion with a start-up that reads the master's
       copy. bias_ok needs the master current above half its value and VIN above 1.49 V, holds
       for 1 to 3 us before it rises, and falls at once below 1.30 V.
   * - divider, vin_decap
     - vout fb vss; vin vss
     - Two 150 kohm res_high_po halves in a common-centroid string, with a 1 pF lead capacitor
       across the upper half; 110 pF MOS capacitor with 1.5 ohm in series, which damps the bond
       wire.

Calibration sequence
--------------------

The logic holds everything in reset while EN is low or bias_ok, synchronised through two flops,
is low. The reset clears the trim code too, so a power-up with EN high and a loss of bias_ok
both end in a new search. The counts below start at the clock edge on which the synchronised
bias_ok rises.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - State
     - Clocks
     - Action
   * - settle
     - 0 to 6
     - cal and ss_rst high, the gate held at VIN, ss held on the output tap
   * - search
     - 6 to 24
     - three clocks a bit, MSB first; the strobe rises half a clock into the third clock, so
       N2 has 1250 ns before the comparator decides
   * - done
     - 24 to 25
     - trim frozen, cal falls
   * - release
     - 25 to 27
     - the driver is enabled as cal falls and the gate settles where the plate hold left N1,
       with ss still on the output's tap; if a detector finds ss within about 40 mV of VREF
       or above it (a charged output), 2.4 uA into the ss tap lifts it about 0.1 V above VREF
   * - ramp
     - from 27
     - ss_rst falls, ss ramps at 8.5 to 10 mV/us over the corners,
       CAL_DONE rises and the logic's clock is gated off

The search keeps a bit when the comparator finds N2 above VREF, because a higher code lowers N2.

Three things make the ramp start at once and end without a tail. In calibration the opened
plate of C_M is held, through a transmission gate, by a loop around a half-size replica of
stage two with its sink and R2. The replica's N2 drives a copy of the follower, whose source
drives four fingers of the pass device; their current, mirrored, lifts the plate against a
2 uA sink, so the plate settles where the pass device would carry 0.05 mA. The level follows
VIN, the sink, R2 and stage two at every corner, so a release at a low or rising supply meets
the same gate as one at a settled supply. The driver is enabled as cal falls, two clocks
before the ramp, so the gate comes down to that level while ss still sits on the output's tap,
and the ramp then starts from a closed loop. The soft-start devices are the fb devices'
twins, so fb follows ss without offset. During the ramp C_M carries 10 pF times the output's
slope into N1; the limiter feeds three copies of the ramp current, 2 C_M / C_ss of it, through
a pair of ss against vref to a mirror that takes the same current out of N1, so the integrator
does not wind up, and the pair fades them out as ss passes vref.

Loop and compensation
---------------------

The 1 uF output capacitor integrates the pass device's current at every load, so the loop needs
a gain from fb to the gate that stays flat up to a few megahertz. That gain comes from FF3, a
transconductor from fb straight into N2, whose load is a 400 kohm resistor to VIN. Its pair's
wells are tied to VIN, so it keeps working with its gates near ground at the start of the ramp.

The main path provides the DC gain. The first stage's load currents reach N1 divided by 9
through two mirror units, each below a cascode whose gate sits 0.17 to 0.26 V above the NMOS
bias line, and a PMOS mirror of W/L 4 that keeps pb above the cascode's source with the whole
load current in calibration, so the balance at N1 follows neither VIN nor N1,
and C_M (10 pF, eight MIM units) from VOUT to N1 makes N1 an integrator. Stage two is a degenerated
lvt stage (75 kohm) into N2 against a 7 uA sink, so it keeps range with N2 down to 0.14 V, which
N2 reaches at ss, -20 C, 1.62 V and 20 mA. The integrator meets the FF3 path below the
light-load crossover, which places the left-half-plane zero of the TFF technique. FF1 and FF2
are a push-pull pair from fb into N3, which is coupled to N2 through C_F and adds gain only at
high frequency.

While the current limiter holds the gate, an inverter on ``lim`` cuts both currents into N1, so
the integrator rides on C_M with VOUT instead of winding down, and after an overload it comes
back with VOUT to where it was before; the main loop then meets the release as an ordinary load
step.

At slow_cold and 20 mA N2 sits near 0.14 V, where the stage two and FF3 sinks are saturated
but load N2 with three times their flat output conductance, so N2 and the gate lag the supply
ripple. A weakly inverted PMOS from VIN, its gate held to ground above 11 to 13 kHz by 1 Mohm and
an NMOS gate capacitor, returns that conductance to N2 as a current (gm 4.5 uS against the
sinks' 4.75 uS). It reaches N2 through an NMOS whose gate is on the cascode line, which is off at
tt and fast_hot, where N2 sits at 0.67 and 1.23 V. The pass device's VSG ripple falls from 0.141
to 0.061 of VIN at 100 kHz.

The dropout pull-down's detector and reference are matched devices on one tail. A sink of a
quarter of the tail takes the detector's share first, so the pull-down carries no current in
regulation (at most 5 nA, at ff and 85 C) and only the excess below about 115 mV of N2 is
mirrored 40 times onto the gate.

With VIN at 1.98 V N2 sits above the knee of its sinks, the flat gain from fb to N2 is whole,
and the loop crosses near 0.8 MHz at 20 mA, close to the N2 pole (about 1 MHz with cold
devices). The 1 pF capacitor across the upper half of the divider places a zero at 0.8 to 1.4
MHz over the corners, which returns the phase that the N2 pole takes there. It also carries the
first rise of VOUT to fb during the ramp, so the loop holds the gate a little higher then and
the peak current from EN falls.

The table gives the crossover, the phase margin at the probe with the lower margin, and the
poles and zeros within a decade of the crossover, fitted to the loop bench's double-injection
probes. A pair of a pole and a zero close together is a doublet.

.. include:: loop_table.rst

Accuracy budget
---------------

The output error is held to 15 mV. The contributions below are at VOUT.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Contribution
     - Size
     - Source
   * - systematic, nominal devices
     - see ``output_accuracy_corners``
     - wake, every corner, after settling
   * - untrimmed mismatch of the boost units
     - about 3.5 mV sigma
     - hand estimate from the kit's mismatch coefficients (finding R2 of the design review)
   * - divider ratio
     - about 1.2 mV sigma
     - hand estimate, res_high_po units of 55 um2
   * - trim step, half an LSB
     - about 0.6 mV
     - the LSB is about 1.2 mV at VOUT
   * - noise at the comparator's input
     - under 0.1 mV
     - ``cal_noise`` bench: 13.9 mV rms at N2 against a step of 195 mV a code at tt, so
       0.07 of a code. This is an estimate from .noise of the amplifier at its calibration
       operating point, because ngspice has no periodic noise analysis, and it leaves out the
       latch's own noise, which the amplifier's gain divides.
   * - settling at the read points
     - see ``wake_settling``
     - wake, change over the last 10 us of each hold

Every sample together is judged by ``output_accuracy`` on eight samples at every corner.

The amplifier's own bench (``amp_offset`` in signoff/error_amp.toml) balances N2 at VREF in
regulation with the trim at its middle code. Extracted from the layout, in the CI run of c023bf9,
the raw offset is -3.2 to 6.1 mV over eight samples at every corner, inside the trim's reach of
-16.8 to 17.2 mV at slow_cold. On the schematic, in single-corner runs of that bench while
designing, the gain from fb to N2 there is 73, 83 and 55 dB at tt, slow_cold and fast_hot, and at
fast_hot it falls from 57.8 dB with N2 at 1.4 V to 48.8 dB at 0.2 V. The plan's 60 dB is the gain
in calibration. In regulation the lower gain at fast_hot moves the input about 1 mV between N2 at
VREF and N2 at its 20 mA level, about 2 mV at VOUT, which the rows of ``output_accuracy`` include.

Crossings
---------

``make crossings`` runs each block's short bench once at the crossings of the specification's
ranges: ss at 1.62 V and -20 C with resistors and capacitors low (ss_cold_low), ff at 1.62 V and
85 C (ff_hot_lowvin), and ff at 1.98 V and -20 C with resistors and capacitors high
(ff_cold_high).

.. include:: crossings.rst

Shutdown current
----------------

With EN low every bias is off and the gate is held at VIN. The supply current at ff, 1.98 V
and 85 C, broken down from the current of each block's VIN connection in a transient of the
shutdown bench run while designing, is below. The sign-off run, after later changes to the
limiter, reads 941 nA. The pass device's own leakage with its gate at VIN
dominates, so the 200 nA of the stretch row is out of reach without a gate above VIN or a longer
channel.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Block
     - nA
   * - pass device
     - 841
   * - error amplifier
     - 111
   * - current limiter
     - 28
   * - bias
     - 6
   * - logic buffers
     - 2
   * - comparator, driver and trim DAC
     - under 1
   * - total
     - 989

Differences from the plan
-------------------------

* The loop crosses at 0.38 to 0.83 MHz at 20 mA over the corners and the ends of the supply and
  temperature ranges rather than 1.5 to 2 MHz. At the quiescent current of the budget the flat
  gain is limited by the GBW available at N2.
* The pass device is 6.4 mm at l = 0.18 um rather than 2 to 3 mm at 0.15 um, because the
  follower cannot take the gate below about 0.5 V at ss and -20 C and the shorter device leaks
  more than the 0.1 mA minimum load at ff and 85 C.
* The trim range is about +-20 mV at the input rather than +-10 mV, because gm1 is 43 to 58 uS
  with the 40/2 um input pair.
* The soft-start starts from the present output rather than from 0 V, and the driver is enabled
  as calibration ends, two clocks before the ramp.
* Each search trial takes three clocks rather than two, so the search lasts 18 clocks.
* The soft-start capacitor is made of native NMOS gates returned to VSS rather than MIM, because
  the MIM corner moves with the resistor's and spread the ramp 1.5 times over the corners, and
  the native device holds its capacitance from ss at 0 V.
* The limiter has a second, low-voltage sink for the replica's current, because the cascode
  alone left the replica at less VSD than the main device in a short, which then drew 1.2 times
  the trip.
