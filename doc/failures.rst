Design failures
===============

Each entry gives what was seen, its cause, and the change that cured it. Figures come from
simulations made while designing, one bench at one corner with ``signoff sim`` or a block deck,
at the corner named, on the schematic unless the entry names the amplifier extracted; they are
not sign-off figures.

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
   The margin was 26 degrees with a crossover near 510 kHz. Three attempts were made on the
   compensation (C_F 0.5 pF and R2 500 kohm, 26.5 degrees; C_F 0.1 pF, 35.4 degrees; R2 400
   kohm as well, 38.2 degrees). The cause recorded then, the pass device's output conductance
   near dropout, was wrong: the pass device was saturated there (VSD 0.425 V against a vdsat of
   0.134 V). The dropout pull-down conducted in regulation (7.4 uA of the follower's 11.4 uA),
   stage two was off, and the detector path put a lag doublet just below the crossover. With
   the pull-down off in regulation (below) the margin at that point is above 55 degrees.

The dropout pull-down drew current in regulation at slow_cold
   N2 sat at 0.19 V, the detector sank 7.4 uA and stage two was off. The detector now feeds a
   sink of a quarter of its tail before its mirror, so the pull-down stays off until N2 falls
   below about 115 mV, and the stage two sink was raised to 7 uA so that stage two still
   conducts with N2 at 0.14 V. The pull-down now leaks at most 5 nA in regulation.

The supply rejection at slow_cold was set by N2's conductance to ground
   With the pull-down off in regulation, PSRR at slow_cold fell from 36.2 to 25.6 dB, and the
   recorded cause (N2 following a third of the ripple) was wrong. N2 sits at 0.14 V there, with
   the gate at 0.56 V. The stage two sink (VDS 142 mV, vdsat 54 mV) and the FF3 sink (vdsat
   64 mV) are saturated, but at about 6.5 Ut of VDS their output conductance (1.62 and 3.13 uS)
   is three times its flat value, against 2.6 uS from R2 and the PMOS sources to VIN. The loop
   gain at 100 kHz is 12 dB and the gate follows VIN at 1.054 at -11 degrees, so the pass
   device's VSG ripple is 0.141 of VIN, mostly in quadrature, and the rejection follows beta
   gm_FF3 over N2's conductance to ground (26.1 dB predicted). Longer and shorter sink mirrors
   gave 21.9 and 24.3 dB, an FF3 output of 3:1 gave 26.2 dB at a margin of 51 degrees, and a pass
   device 1.5 and 2 times wider gave 30.3 and 32.4 dB but 45.7 and 39.8 degrees at 20 mA. A
   source from VIN now returns the sinks' conductance to N2 as a current: a weakly inverted PMOS
   at 0.23 uA (gm 4.5 uS against the sinks' 4.75 uS) whose gate is held to ground above 11 to
   13 kHz by 1 Mohm and an NMOS gate capacitor, reaching N2 through an NMOS on the cascode line
   that is off at tt and fast_hot (N2 at 0.67 and 1.23 V). A 1:4 copy of the amplifier's bias
   diode as the source gave 28.5 dB: at 0.69 uA it halved stage two's current, and its gate's
   24 kHz pole led the injected current by 11 degrees. The PSRR at slow_cold is now 46.4 dB with
   a VSG ripple of 0.061 of VIN. The feedforward's gain sits on a null (0.18 and 0.30 uA gave
   37.5 and 38.7 dB), and at ss_cold_low, where the sinks load N2 with 10.9 uS, it leaves 26.4 dB.

The trim code at slow_cold was 11 codes below the DC search's
   The search cleared bit 4 although the code of the DC search (26) lies above 16. Two causes
   were found. The bias overshot to 5.5 times its value just after EN, because the start-up
   device charged the 23 pF on the core's gate line past its operating point; it is now 3/0.5 um,
   and the master current is within 2% 5 us after EN at every corner. The boost units' gates
   (4 pF) reached the load diodes through 0.42 um switches, so they lagged each trial by several
   hundred nanoseconds; the switches are now 8 um transmission gates. Trials within two codes of
   the balance still need more than one clock at ss and -20 C, because the code's current of 30 nA
   must move n1 over about 0.6 V. The strobe now rises half a clock into each decision clock,
   which gave 750 ns, and the code stayed two above the DC search's. Each trial now takes three
   clocks, which gives N2 1250 ns, and the code at slow_cold equals the DC search's; the search
   is 3 us longer.

The calibrated offset moved with VIN
   The DC search's code at fast_hot was 23 at 1.62 V and 28 at 1.98 V, a power-up on a 100 us
   ramp ended 3 codes from the DC search's, and the line regulation read 3.7 to 9.8 mV/V. Of the
   two sinks of the n1 mirror, the one below pb saw pb, which sits a PMOS VSG (1.1 to 1.2 V) below
   VIN and follows it (0.45 to 0.93 V over the corners), and the other saw N1; their mismatch in
   VDS moved the balance at N1 with VIN. Each sink and its boost now sit below an NMOS cascode with
   its gate on the NMOS bias line, which holds both drains at 0.18 to 0.24 V. The code then goes
   from 28 to 30 over the same supply range at fast_hot and from 30 to 31 at slow_cold, the line
   regulation is at most 1.6 mV/V, and the worst output error after calibration in eight samples
   at each of tt, slow_cold and fast_hot fell from 16.6 to 9.7 mV (11.1 mV in the samples drawn
   for the final netlist, with the re-enable's catch-up below). The margin at 0.1 mA
   and fast_hot fell from 54.7 to 49.8 degrees, since the integrator lost the loss that the
   sinks' output conductance gave it. The power-up code at fast_hot was still 2 codes from the
   DC search's. Operating points in calibration with N2 held at VREF by an ideal servo into N1
   (scratch runs at fast_hot) showed the remaining cause: with the whole load current in the
   mirror, the PMOS diode's VSG was 1.33 V at 1.62 V, so pb sat at 0.29 V, the cascode below it
   had 0.15 V and the sinks themselves 0.14 V, at the edge of their triode region; the pb side's
   sink ratio moved 1.4% and the PMOS mirror's ratio 0.45% from 1.62 to 1.98 V, 2.4 codes in all.
   Two changes followed. The cascode gates moved to a line 0.17 to 0.26 V above the NMOS bias
   line (the bias diode's 2 uA through 100 kohm), which puts the sinks' drains at 0.25 to 0.37 V
   in calibration; and the PMOS side became W/L 4 in fingers of 4/8 um, which leaves pb at 0.39
   to 0.49 V at 1.62 V. The code now moves 0.4 codes at fast_hot and 0.3 at slow_cold over the
   supply range, the power-up codes equal the DC search's at every corner, and the line
   regulation is 0.92 to 1.42 mV/V. Two other forms of the PMOS side were tried and not kept:
   lvt devices moved the code 1.0 codes but their output conductance gave 4.5 mV/V of line
   regulation at fast_hot (their ratio moved 0.84% at 20 mA against 0.24% for the kit's
   standard device), and W/L 4 in fingers of 8 um, another model bin, gave 8.5 mV/V.

Enable to 1% took 123.6 us at slow_cold
   In the wake at slow_cold the ramp started 15 us after EN, VOUT left 0 V another 15 us later
   with ss at 0.12 V, and it then trailed twice ss by about 0.24 V to the end of the ramp, which
   left 35 us to close the gap. The node voltages of that run at 70 us showed why: N1 started at
   1.56 V, because the C_M plate had been held at VIN in calibration, and slewed down through the
   whole ramp (1.24 to 0.94 V); to hold N2 at 0.19 V against it, FF3 balanced with fb 120 mV
   below ss, which its shorter soft-start device (28/0.35 um against the fb device's 40/0.5 um)
   allowed. A soft-start current 10% higher gave 122.5 us and raised the peak supply current at
   fast_hot from 26.6 to 29.4 mA, and was not kept. Three changes, each in a note below, cured
   it: the soft-start devices are now the fb devices' twins, the ramp's own current is fed
   forward out of N1, and the plate is held in calibration at a copy of the pass device's
   light-load gate. Enable to 1% at slow_cold is 109.6 us with them, and 111.6 us once each
   search trial took three clocks (above).

The soft-start devices' offset hid a wound-up integrator
   With the soft-start devices made identical to the fb devices (40/2 um in stage one, 40/0.5 um
   in FF3, 20/0.5 um in FF1 and FF2), fb followed ss within 28 mV, but enable to 1% at
   slow_cold went to 154 us. N1 rose from 0.75 to 1.25 V during the ramp, because C_M carries
   10 pF times the output's slope (15 mV/us), 0.15 uA, into N1, and afterwards the integrator
   unwound for about 100 us. The shorter devices had only hidden this: their offset made stage
   one pull N1 down while FF3 held the output. The limiter now sends three copies of the 50 nA
   ramp current, 2 C_M / C_ss of it, through a pair of ss against vref to a mirror that takes them
   out of N1; the pair fades them out as ss passes vref, as the amplifier's inputs share their
   tail. N1 then moved 0.72 to 0.87 V over the ramp and enable to 1% was 107.7 us.

A plate that followed N1 drew 0.5 A at fast_hot
   A 1 uA buffer held the opened C_M plate at N1 through calibration, so N1 started on release
   where the search left it. At fast_hot the supply current from EN reached 502 mA. In
   calibration N1 sits where N2 equals VREF, but at fast_hot and 0.1 mA N2 regulates at about
   1.45 V (the gate at 1.5 V, the follower's VSG near zero), which needs N1 0.37 V higher; when
   the lift of fb ended, N2 fell to 0.69 V and the gate to 0.65 V within 0.15 us. A driver enable
   25 times slower made it worse (290 mA at fast_hot, 415 mA at tt), because N2 fell to ground
   while the follower waited. A plate at VIN minus about 0.5 V gave no spike but 115 us at
   slow_cold. The plate is now held at the gate that a 1/1600 copy of the pass device needs for
   1.6 mA (0.76 V at slow_cold and 1.62 V, 1.24 V at tt, 1.59 V at fast_hot), which is within
   0.1 V above and 0.25 V below N1's light-load value at each corner: no spike, and 109.6 us at
   slow_cold. The slow_cold figure was first recorded as 0.92 V; a power-up at slow_cold and
   1.62 V read 0.76 V at the diode, and the plate itself stayed near ground (the note below).

The C_M plate was not held at slow_cold
   After a power-up on a 100 us ramp at slow_cold, VOUT overshot to 1215 mV at the end of the
   soft-start ramp, the pass device went off and the 0.1 mA load discharged the output at
   0.1 mV/us: 178 us to 1% and 0.86 mV of change over the last 10 us of the hold. A scratch
   power-up into an output left at 0.46 V showed the cause: through calibration the opened plate
   of C_M stayed at 0.01 to 0.02 V while the hold's diode sat at 0.76 V, because the single PMOS
   switch had a VSG of only 0.76 V, at its threshold at slow_cold. On release N1 fell to
   0.04 V, stage two was off, the gate sat at the follower's floor (0.6 V) through the whole
   ramp, and VOUT, set by the limiter's ramp current, led twice ss by 8 to 21 mV; N1 climbed
   back at 10 mV/us and reached the light-load level only after the ramp had ended. The switch
   is now a transmission gate: the plate follows the diode (0.76 V), N1 starts at 0.81 V on
   release, and the same power-up reaches 1199.8 mV with no overshoot. In the modes bench at
   slow_cold, in a run that also had the n1 changes of the note on the calibrated offset, the
   time to 1% fell from 178 to 110.3 us and the change over the last 10 us from
   0.86 to 0.37 mV; the wake's enable to 1% at slow_cold went from 112.6 to 111.0 us.

The peak supply current from EN moved 1.5 times over the corners
   The ramp current is VREF over a res_high_po resistor into the soft-start capacitor. With that
   capacitor of MIM units, slow_cold has both the resistor and the capacitor high and fast_hot
   both low, so the output ramped at 16.3 mA/uF at slow_cold and 24 at fast_hot, and no single
   rate met both the 21 mA row and the start-up time. The capacitor is now four lvt PMOS gates
   to VIN, inverted by at least 0.5 V up to ss = VREF, whose oxide moves only a few per cent over
   the corners; the peak supply current is then 16.4 to 19.6 mA over the corners. Regular PMOS
   gates lost their inversion near the end of the ramp at slow_cold (VSG 1.0 V) and the ramp
   sped up, to 23.8 mA. The lvt gates later gave way to native NMOS gates returned to VSS (the
   note on the soft-start ramp following the supply).

The soft-start input kicked ss on release
   The soft-start input was held at VIN in calibration and switched onto ss when calibration
   ended, which lifted ss by 75 mV. The soft-start devices now stay on ss and are cut at their
   drains.

A source switch disabled the soft-start path near ground
   A PMOS in series with the soft-start devices' sources had no gate drive with the tail at
   0.35 V. N2 fell to ground on release and the supply current reached 509 mA. The switch is
   now at the drains.

The loop could not follow the ramp from ground
   With its gates near ground, FF3's tail sat at the loads' VGS, so the loop woke only at ss of
   0.14 to 0.24 V and caught up at 35 to 45 mA. The FF3 pair's wells are tied to VIN, which
   raises its VSG. Enabling the driver at fast_hot had drawn 1 A for the same reason (both
   input pairs in triode with 8 to 16 mV across them, N2 resting at 0.39 V); the peak from EN
   is now 21 to 27 mA, which is still above the 21 mA row.

The first ringing measure read the recovery
   Peak-to-peak VOUT over the last 10 us after the second step read 1.02 mV at ff and 85 C,
   which was the monotonic recovery of the integrator. The bench now subtracts the change across
   the window, so that only ringing remains.

The loop had 41.5 degrees of margin at 20 mA with VIN at 1.98 V and -20 C
   The loop bench ran slow devices only at 1.62 V and typical devices only at 1.8 V and 27 C,
   so no run put cold devices at the top of the supply. There, at slow_cold's corner and 20 mA,
   the margin was 41.5 degrees at 706 kHz (44.4 degrees with typical devices, loop bench runs
   while designing, amplifier extracted). At 1.62 V N2 sits at 0.14 V on the knee of the stage
   two and FF3 sinks, which halves the flat gain from fb to N2. At 1.98 V N2 sits at 0.54 V,
   both sinks are saturated, and the crossover doubles. N2 then stood at 242 kohm and 0.64 pF
   extracted, a pole at 1.03 MHz that cost 32.6 degrees at the crossover, against 138 kohm and
   1.95 pF (0.59 MHz) with the crossover at 367 kHz at 1.62 V. The follower's pole (11.5 uA, gm
   252 uS into 6.9 pF) cost 6.8 degrees, the FF3 mirrors 5.9 and the fb tap 4.8. A 1 pF
   capacitor across the upper half of the divider now places a zero at 0.8 to 1.4 MHz, near the
   N2 pole, and the worst of the twelve crossings of supply and temperature reads 54.1 degrees.
   Without C_F (44.1 degrees), with C_F of 5 by 5 um (42.6), with N2's pull-up 1.5 times
   stronger (43.9) and with 50 fF less on N2 (43.0) the margin stayed short, and lead
   capacitors of 0.5, 1.5 and 2 pF gave 50.6, 53.0 and 50.4 degrees (2 pF with 100 kohm in
   series 43.0).

Calibration sequence and mode changes
-------------------------------------

A warm re-enable left VOUT high
   The soft-start was reset to 0 V and the driver met N2 at its calibration level. ss is now
   held on a tap of its own at half of VOUT until two clocks after cal falls, and the driver is
   enabled only then, with fb lifted 30 mV above ss in those two clocks.

The re-enable's trim code differed from the first wake-up's
   In tt sample 5 the first search found 14 and the re-enable 32. After 10 us with EN low the
   bias block's vcn still held 0.50 V, so the start-up kick did not fire, the master current
   crept up and bias_ok rose at half of it. Bit 5 was decided with N2 at 0.65 V, still falling
   toward 0.42 V. The start-up detector now reads the master's copy and bias_ok passes a
   qualification timer (Bias and current limiter, below).

The limit state oscillated with the soft-start held on the output
   To keep the amplifier from winding up during an overload, ss followed the divider tap
   through 300 kohm while lim was low. With FF3 working near ground, the 15 mV that the hold
   left between ss and fb kept N2 in its linear range (0.56 to 0.80 V at tt) instead of at its
   floor, so the main loop stayed active beside the limit loop. The gate probe gave a margin of
   -113 degrees at 10 MHz, and a 15 ohm load drew 34 mA with 53 mA peak to peak at tt. lim sat
   at 1.09 to 1.13 V, across the hold's own detector threshold of 1.11 V. The hold was removed,
   which brings the limit loop back to 57 to 63 degrees and leaves the overshoot after an
   overload release open (35.8 to 68.7 mV).

The overshoot after an overload came from the wound-down integrator
   After a 60 mA overload released to 0.1 mA, VOUT overshot 35 mV at slow_cold, 53 mV at tt and
   72 mV at fast_hot. In the overload bench at slow_cold, N1 fell from 0.73 to 0.32 V during the
   20 us of the limit, so stage two was off; N2 sat at 13 mV with the dropout pull-down on, and
   FF3 had to cover the 3 uA that the stage two sink then took from N2 before N2 could rise,
   which took fb 15 mV past ref. Three ways of keeping N1 up were tried. A PMOS from VIN to N1
   with its gate on lim (40/0.5 um) gave 9 mV at slow_cold, but at tt and fast_hot it carried
   hundreds of microamperes at lim = 0.7 V, took N1 to VIN and left VOUT 20 mV low 50 us after the
   release. 1 uA of the bias switched into N1 by lim was too weak at slow_cold (33 mV) and too
   strong at tt and fast_hot (N1 at 1.7 to 1.9 V). The integrator is now held instead: once lim
   falls below the threshold of an inverter with an lvt pull-up (0.9 to 1.5 V over the corners),
   both N1 currents are cut, so N1 rides on C_M with VOUT and comes back with it to where it was
   before the overload. The overshoot in the overload bench is then 14.7, 12.0 and 10.6 mV at
   slow_cold, tt and fast_hot, and the limit loop keeps 54 to 61 degrees.

The integrator hold broke the search after a power-up with EN high
   With the hold read from lim alone, a power-up on a 10 us VIN ramp with EN high ended with
   code 0 at slow_cold and 7 at fast_hot, against 22 and 28 from the DC search. lim starts at
   0 V when EN is high before VIN rises, and the limit amplifier's 0.125 uA tail lifts its
   1.8 pF at about 0.07 V/us, so lim was still below the threshold during the search and N1
   was cut off from stage one. The hold is now a NOR of lim and cal, and the limiter holds lim
   at VIN while ss_rst is high, so the ramp also starts with the limiter's NMOS fully on. The
   codes then equal the DC search's at both corners.

Mode changes read before the light-load loop had settled
   After the overload release and after the power-ups, VOUT still moved up to 1.0 mV in the last
   10 us of the modes bench's holds (180 and 148 us) at slow_cold. A run held 1 ms after a step
   from 20 to 0.1 mA showed the cause: VOUT rose 11.6 mV (tt) and 13.2 mV (slow_cold), fell 2.6
   to 2.9 mV below its final value and moved less than 0.5 mV in 10 us only 179 and 191 us after
   the step. At 0.1 mA the loop crosses over at 4.5 to 6.7 kHz, and the integrator meets FF3
   below that, so the error that FF3 carries decays at the integrator's pace. The end of a
   soft-start ramp was taken for such a step, about 17 mA of charging current falling to 0.1 mA;
   at slow_cold the overshoot there turned out to come from an unheld C_M plate (the note above).
   An integrator twice as strong (two n1 units instead of one) cut the margin at 0.1 mA and
   fast_hot to 38.4 degrees and was not kept. The holds after the power-ups and the overload
   release now run 300 us. The change over their last 10 us is then 0.86 mV at slow_cold, and
   the late value of the power-up on a 100 us ramp, read after the overshoot of about 20 mV has
   decayed, puts its time to 1% at 178 us. Two copies of the ramp current fed forward out of N1
   instead of three left N1 nearer its light-load value at the end of the ramp: in a power-up at
   slow_cold into an output left at 0.47 V the overshoot fell from 30.5 to 13.3 mV and the time
   to 1% from 275 to 116 us, and in the modes bench the time to 1% was at most 109.6 us and the
   settledness at most 0.58 mV. But the wake from an empty output at slow_cold then took 130.5 us
   to 1% (112.6 us with three), over the 120 us of startup_time, so three copies stay. With the
   plate held (the note above) the time to 1% is at most 110.3 us at every corner. The change
   over the last 10 us is still 0.61 mV at fast_hot after the overload release. In a modes run
   at fast_hot before the limit amplifier's loads changed (0.58 mV there), VOUT overshot
   10.7 mV with the pass device off, fell at the load's 0.08 mV/us while the integrator lifted
   the gate to 1.74 V, dipped 2.5 mV below its final value 245 us after the release, and was still
   rising 0.06 mV/us at the read; that row stands open.

A kept trim code had no power-on reset
   The code was kept through a loss of bias_ok and cleared only by EN, so a power-up with EN
   tied high could skip the search with whatever the flops held. The code is now cleared with
   the sequencer, and every start ends in a search on a qualified bias_ok.

A warm re-enable dipped VOUT by 5 mV
   In tt sample 7 VOUT after a warm re-enable at 0.1 mA went 15.7 mV below 1.2 V, 5.2 mV below
   its value before EN fell. The gate sits at VIN for the 10 us with EN low and the 16 us of
   the search, which costs 2.8 mV at 0.1 mA; the rest came after the release. ss started on its
   tap at VREF, where the ss and ref devices share the amplifier's tails and the loop's
   reference lies below VREF, so at tt the gate stayed near VIN until ss was about 0.1 V above
   VREF, 13 us into the ramp. A tap at 0.6 of VOUT met the row (13.5 mV) but started a re-enable
   on the ramp with ss ahead of the output, and VOUT rose at up to about 180 mA into 1 uF at
   slow_cold. A release current of 2.4 uA into the tap, steered by a pair of ss against VREF,
   still sent 15% of it with ss 0.11 V below VREF and drew 207 mA at fast_hot. The current now
   flows only when a detector (the pair's VREF side against a third of its tail) finds ss within
   about 40 mV of VREF or above it: 12.2 mV in sample 7, a dip of 2.9 mV at tt, and 16 to 17 mA
   for a re-enable on the ramp at every corner. The n1 cascodes alone, without it, gave 15.1 mV
   in tt sample 3.

The soft-start ramp followed the supply
   The soft-start capacitor was four lvt PMOS gates with their channel at VIN, so ss followed
   VIN at -0.06 dB while the ramp ran and a power-up with EN high on a rising supply ramped ss
   at 12.5 to 13.2 mV/us instead of 8 to 8.7. The capacitance is now returned to VSS. A part
   was needed that holds its value from ss at 0 V: at 1 kHz and 0 V the kit's varactor
   (cap_var_lvt) held 0.14 to 0.32 pF of its 1.31 to 1.61 pF at 0.6 V, an lvt PMOS in
   accumulation under 0.03 of 1.15 pF, and an lvt NMOS in inversion 0.13 pF. A native NMOS
   (nfet_03v3_nvt, 100/0.5 um units) holds 0.141 to 0.154 pF at 0 V against 0.167 to 0.171 pF at
   0.6 V over the corners and stays flat to 1.85 V, and 35 units make the capacitor. The MIM
   capacitor was not used because it moves 11.5% over the corners with the resistor's spread.

The driver release on a rising supply drew 420 mA at fast_hot
   Power-up with EN high on a 300 us or 1 ms supply ramp releases the driver while VIN is at
   1.51 to 1.58 V, since bias_ok rises at 1.49 V. At fast_hot on the 300 us ramp, at the
   release (VIN 1.584 V) the input pair is in triode with fb and ss near ground (VSD 27 mV
   against a vdsat of 256 mV), and FF3 too, so they add only 1.4 uA into N2. What decides is
   n1: the plate hold leaves it at VIN less a diode's VSG, 1.04 V, where stage two sources
   6.0 uA against its 9.6 uA sink, so N2 falls from 1.15 to 0.89 V before the driver is
   enabled. The follower's drain node has charged to the gate level while the driver was off,
   and as the enable rises the follower pulls N2 to 0.24 V and the gate from 0.77 to 0.28 V,
   and the supply draws 420 mA. The same hold fails inside the operating range: a plain
   wake-up at ff, 85 C and a settled 1.62 V drew 411 mA and slewed 64.7 mV/us (wake bench at
   fast_hot with ``--at vdd=1.62``, schematic).

   Five attempts did not hold. A threefold fb lift (1.2 uA) held N2 near 1.4 V until the release,
   but N2 fell to 0.47 V as the enable rose (255 mA). Holding the plate where a quarter-size copy
   of stage two carries 0.7, 0.8, 0.9 and 1.33 of the sink's current, a level set from ground,
   gave 25.8, 19.1, 19.2 and 19.8 mA at fast_hot, but at slow_cold n1 then starts above its ramp
   level, VOUT lags twice ss by 60 to 80 mV and the integrator leaves a tail: wake_settling 1.3 to
   1.9 mV against 0.5 mV. A replica of stage two, its sink and R2, closed in a loop through a
   diode-wired stack of pass and follower copies, held N2 within 0.1 V of the real one at
   fast_hot, where the follower's kick as the enable rose still drew 124 mA, and at slow_cold on
   the 1 ms ramp the stack (0.84 V of pass VSG over an NMOS diode) had no headroom at VIN 1.5 V,
   the plate stayed at 0.03 V and the ramp ended in a 180 us tail. With the driver enabled 25
   times more slowly, N2 fell to 0.21 V while the follower waited, because the ramp had started
   (410 mA). With the driver enabled as cal falls, the kick of the follower's drain came before
   the ramp and did no harm, but the end of the fb lift at the ramp's start then dropped fb 20 mV
   and N2 0.44 V (49 mA).

   The plate is now held by that replica loop with the copies taken apart: the replica's N2
   drives a copy of the follower on a twentieth of the pull-up, whose source drives four
   fingers of the pass device with their drain near 0.5 V, and their current, mirrored sixteen
   times, lifts the plate against a 2 uA sink, so the plate settles where the pass device
   carries 0.05 mA. The driver runs from the fall of cal, two clocks before the ramp, and the
   fb lift is gone. Power-up peaks at 19.1 mA at fast_hot and 19.6 mA at slow_cold, the modes
   bench at 20.9 mA at fast_hot and tt (schematic, single-corner runs). Held at the density of
   0.2 mA, a warm re-enable at fast_hot pushed VOUT 4 mV up and wake_settling read 0.48 mV
   (0.40 mV at 0.05 mA). The replica at first drew 12.9 uA in shutdown at fast_hot, where cal is
   high and the plate floats, and 4.7 uA with the stage's source cut alone. Cut on the NMOS
   bias line, the mirror carried only a few uA, and with the replica's N2 at ground after the
   enable the plate stayed at 0.02 V: the wake-up drew 120 mA at tt in a whole sign-off run.
   The replica's stage and its mirror are now cut by switches on en, which the amplifier
   takes as a port for this. The plate first reached the loop through the transmission gate of the
   old hold, which left the loop's node at VIN outside calibration. Its leakage into N1 moved
   VOUT 1.6 mV between 1.62 and 1.98 V at fast_hot and 20 mA, and line regulation read 3.9 mV/V
   against 1.4 before. The loop now drives the plate with no switch between, and its output
   mirror is held off outside calibration (1.2 mV/V).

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
   The loads were made 0.42/0.5 um (1/1 um since, the next note), the tail 0.125 uA, and the
   zero is set by 100 kohm and 1.8 pF.

The limit loop had 34.7 degrees of margin in one mismatch sample
   In the record of the limit with eight samples, sample 6 had the lowest margin of the limit
   loop at all four corners (34.7 deg at fast_hot and -20 C), the highest trip (41.5 mA there)
   and a 5 ohm short of 51.3 mA. Its operating point at the loop's probe showed the limit
   amplifier's pair at 147 and 19 nA of its 165 nA tail (79 and 58 nA in sample 5), R_lim's top
   78 mV above VREF, and the input device's gm 4.3 uS against 2.4 uS: the 0.42/0.5 um lvt loads
   of its mirror carried a threshold mismatch of about 60 mV (from the 7.7:1 ratio of their
   currents in weak inversion). The offset raised the trip and the
   unbalanced pair the loop's gain, so it crossed at 7.5 MHz. The loads are now 1/1 um: in eight
   samples at fast_hot and -20 C the margin is 47.5 to 56.4 deg, the trip 36.1 to 39.3 mA
   (sigma 1.25 against 1.68 mA) and the short 45.6 to 49.4 mA, with 54.6 deg on nominal
   devices. Loads of 2/2 um lowered the mirror pole so far that the nominal margin there fell to
   47.6 deg (43.7 deg in one sample), and were not kept.

A 5 ohm short drew 1.17 to 1.22 times the trip
   The trip sat at 31.6 to 37.5 mA on nominal devices and two samples at slow_cold and 85 C
   tripped below 30 mA, because it was kept low to hold the short under 50 mA. The short drew
   more than the trip because the sense cascode (lvt 160/0.35) stands on the mirror diode
   (VGS about 0.55 V), so sense stayed at 0.62 V while VOUT was 0.21 V. The replica then saw
   1.18 V of VSD against the main device's 1.59 V, and at that gate drive the pass device
   gains about 23 mA/V of VSD. A pair of sense against VOUT now drives a second sink of the
   mirror's unit fingers straight from sense, which takes sense to within 44 to 63 mV of VOUT
   in the short (VSD 1.58 against 1.63 V at tt). The short is 0.92 to 1.02 times the trip on
   nominal devices, and the limit resistor went from 16 to 14 kohm, which centres the trip near
   39 mA.

The limit bench's operating points fell back to a transient
   The trip was bisected on operating points with the load as a conductance, and in the knee
   (VOUT 1.19 to 1.14 V, lim near 1.22 V) the limit loop and the main loop share the gate and
   ring at about 3 MHz, so the operating point there is an unstable equilibrium and several
   converged only through ngspice's transient fallback. A DC sweep of the load took 157 s with
   gmin stepping at every point, and a slow ramp read the instantaneous current with 0.7 mA of
   that ringing; a falling ramp read the load as the error amplifier took back over. The bench
   now ramps the load up over 1 ms and reads the load current plus the capacitor's share, from
   VOUT's slope over 2 us, where VOUT first falls 1% below its regulated value. Ramps of 1, 2, 4
   and 8 ms give 34.05, 34.01, 34.01 and 34.02 mA at tt; 0.5 ms reads 2.7% high.

A hard short held 0.7 A for 16 us
   lim needs about 20 us to integrate down from VIN. An NMOS on a tap of R_lim now pulls lim
   down during a heavy overload, and the current returns below 60 mA within 0.5 us.

The bias outputs moved 6 to 10% per volt at 1 MHz after cascoding
   The start-up detector on the core's gate line coupled ripple into it, and the large core
   device amplified charge through the core's positive feedback. The detector moved to the
   cascode bias, the cascodes are small, and the core's gate line carries 23 pF.

bias_ok rose at VIN 0.8 V at fast_hot during a 100 us ramp
   With the master still off, the comparator outputs floated up on the leakage of their lvt
   loads, and the start-up detector on vcn had let go because vcn leaked up to 0.45 V. The
   detector now reads the master's copy into 800 kohm, which the resistor holds low, and the
   comparator outputs are held low while the kick runs.

bias_ok rose at 1.71 V on a VIN ramp at tt
   The detector on vcn released the kick with the master at a third of its current, and the
   master crept up for 30 us. With the detector on the copy, bias_ok rises at 1.52 V.

bias_ok glitched on enable
   The master overshoots on the kick and dips when it lets go, and the current check followed.
   bias_ok now rises only after its conditions have held for 1 to 3 us, through a timer that
   is cleared at once.

A short drew 1.3 times the trip
   Below a VOUT of 0.8 V the sense cascode had no headroom, so the replica saw less VSD than
   the main device, whose current near threshold depends strongly on VSD. A 160/0.35 cascode
   and a 300/1 diode hold sense down to 0.63 V, which gives a ratio of 1.17 to 1.24 for a
   5 ohm short, and the trip is set at 35 mA at tt.

The limit loop had 31.5 degrees of margin in a 5 ohm short
   The limit bench broke the limit loop only at 15 ohm, where the sense cascode carries the
   replica's current. In a 5 ohm short (VOUT near 0.2 V) the low-voltage sink carries 99% of it
   (386 uA at fast_hot and 85 C, saturated, gm 5.6 mS), and its 5/1 um fingers with the 0.29 pF
   capacitor put about 2 pF on lgate against the pair's 10 uS, so the sink loop crossed at 4 to
   6 MHz, inside the limit loop. At 5 MHz the sense node stood at 1.1 kohm, so the replica lost
   6 degrees through its own output conductance and the copy lagged the replica by 8 degrees:
   35.7, 41.1 and 31.5 degrees at tt, slow_cold and fast_hot (limit bench runs while designing,
   amplifier extracted). The sink and its copy now use 2.5/0.5 um fingers and lgate carries no
   capacitor, so the sink loop crosses at 11 to 17 MHz (40.9 degrees in the short with that
   alone). The copy's small-signal ratio (0.118 against the trip path's 0.103) still lifted the
   short's crossover to 5.5 MHz, so the limit amplifier runs on twice the tail with 50 kohm and
   3.6 pF, which keeps the zero and doubles the mirror pole and the pole of lim. A 0.2 pF
   capacitor from sense to lgate gave 42.2 degrees but took the equaliser to 45.0 degrees at
   0.1 mA, and was not kept. The limit loop now holds 53 to 59 degrees in the short and 58 to 63
   degrees at 15 ohm.

The sense equaliser had 43.5 degrees of margin at 0.1 mA
   The loops bench broke the equaliser only with its 60 ohm load. At 0.1 mA the replica carries
   about 1 uA, and the sense cascode runs in weak inversion (VSG 0.15 V against a threshold of
   0.12 V, gm 22 uS at fast_hot, 29 uS at slow_cold). Against about 0.35 pF on sense this made a
   pole near 11 MHz, next to the loop's 8.9 MHz crossover at fast_hot. The smaller sink drain of
   the entry above leaves about 0.3 pF on sense (47.9 degrees), and the equaliser's capacitor
   grew from 0.2 to 0.3 pF, so the loop crosses at 4.5 to 7.8 MHz with 57 to 69 degrees, and at
   20 mA with 75 to 80 degrees. A 0.4 pF capacitor gave 63 degrees at fast_hot but slowed the
   equaliser more than needed.

The limit bench stopped on an unstable operating point
   In the CI run of 65e37bf the limit bench gave no figures for slow_cold sample 6 at -20 C,
   because its margin script refused the 15 ohm probe, whose loop gain read 739 with positive
   feedback at 10 Hz. ngspice reached that operating point only through its transient operating
   point, after gmin and source stepping had failed. It has VOUT at 0.608 V, sense 110 mV above
   VOUT and lgate at 0.53 V, where the low-voltage sink takes the replica's current from the sense
   cascode. A load swept over 1 ms reads 41.3 mA at 0.62 V and 37.2 mA at 0.50 V in that sample,
   because the sink's copy, sized to match the trip path at 1.98 V, reads about 1.12 times the
   trip path at 1.62 V. With 15 ohm the load line crosses that fold, and a transient into 15 ohm
   was still falling 6.5 mV per 100 us after 300 us. The margin script now leaves out the margin
   of a probe with positive feedback at dc and says so, so the trip of that run is kept and a row
   that reads the margin fails as unmeasured. The fold itself is not repaired and stands in the
   pending list.

Comparator and trim DAC
-----------------------

Decisions followed the previous decision
   The input pair's channel, present only after a decision, held about 8 mV on the 5 Mohm input
   for the next cycle. A dummy pair driven by the NOR of the outputs cancels that charge.

-1 mV decisions failed at tt after the pair grew
   The turn-on kick moved the 0.5 pF input by 1.2 mV but the 2 pF reference by only 0.3 mV. The
   reference now enters through 200 kohm and 0.59 pF inside the comparator.

The comparator drew 147 nA with EN low at ff and 85 C
   The off 0.84/0.15 PMOS devices of its NAND latch and detect gate leaked 37 nA each. They are
   0.42/0.5 now.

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

Error amplifier layout
----------------------

LVS refused the schematic's estimated wire loads
   The amplifier's schematic carried 30 fF on out and 20 fF on n1 as ideal capacitors, which
   LVS does not accept. They are gone from the schematic, and the regulator's benches take the
   wiring from the extracted layout instead, which puts 96 fF on out and 41 fF on n1.

The first floorplan cost ten degrees of margin at 20 mA
   The output block stood in the middle of the stack, so out, n3 and the C_F node ran over most of
   the cell's height (170, 97 and 49 fF extracted) and the loop's margin at 20 mA fell from 54.8
   to 44.6 degrees at tt, 42.9 at tt and -20 C, and 44.6 at slow_cold and 85 C (loop bench,
   extracted layout). The same 170 fF on out and 67 fF on n1 lumped into the schematic left 50.3
   degrees, and a C_F of 10 by 10 um in place of 7 by 7 um made the extracted case worse (43.2
   degrees), so the wiring on the C_F path and on out was the cause. Stage two, FF3 and the C_F
   path now share the rows under C_M, and the margin reads 45.4 to 53.3 degrees at 20 mA over the
   corners and both temperatures in loop bench runs while drawing, and 47.3 degrees at worst in
   the CI run of c023bf9 (extracted). Of that, about 0.7 degrees at tt and -20 C comes from a 2.8
   fF coupling between fbg and the C_F node that the new floorplan made.

Three rows missed with the amplifier extracted
   With the amplifier extracted from the present layout, the CI sign-off run of c023bf9 missed the
   peak supply current from EN (22.1 mA at slow_cold against 21 mA, 20.2 mA on the schematic in
   the CI run of 97fca07), the peak current of the mode changes (23.8 mA above the load at tt,
   20.9 mA on the schematic) and the error after a warm re-enable in four of the eight fast_hot
   samples (36.6 to 50.2 mV against 15 mV, 8.3 mV worst on the schematic). The divider's lead
   capacitor of the entry on the loop at 1.98 V and -20 C carries the first rise of VOUT to fb, so
   the gate stops higher at the start of the ramp (0.612 V against 0.602 V) and the steepest slope
   falls from 21.5 to 19.1 mV/us (wake bench runs while designing). Both peak currents are met
   since (19.5 mA and 19.8 mA in the CI run of 65e37bf). The error after a warm re-enable is still
   missed in the same four samples (31.9 to 48.3 mV) and has not been analysed.
