Design review
=============

The plan was reviewed before design work began, and a second set of cases was worked through the
plan and the specification later. The first cut was then reviewed from its netlists and the
waveforms of its sign-off run (findings 10 to 23), and the repaired design was read once more by
a reviewer who had only the specification, the design description and the netlists (findings R1
to R5). The design with its corners closed was reviewed from its netlists, benches and a
sign-off run, with operating points and trial fixes at single corners (findings 24 to 29). The
margins of the loops were then measured in a short, at light load and with cold devices at the
top of the supply (findings 30 and 31). Each finding is listed with its failing case, its
severity, the fix that the design carries and the bench or run that covers it. Where a row is
named, its figures are those of the sign-off run reported in the README, with the amplifier
extracted.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Calibration short carries the divider current: the tap pulls 7 uA through the switch and
       the 10 kohm reference source, so the search trims in the switch drop.
     - blocking
     - A series switch cuts the tap from the fb gate and a shunt switch ties the gate to ref,
       so no switch carries DC current (error_amp, xs1 and xs2).
     - wake: ``rewake_diff`` compares the code of a warm re-enable (EN low for 10 us with the
       output charged) with the code of the first wake-up from 0 V, row ``rewake_agreement``.
   * - 2
     - Gate floor and pass sizing miss dropout and 20 mA at slow_cold, because a PMOS follower
       cannot take the gate below its VSG above N2.
     - blocking
     - 6.4 mm pass device (l = 0.18 um), a wide lvt follower with its well at its source, and a
       dropout pull-down that engages only when N2 reaches ground.
     - dropout bench at -20 and 85 C prints ``vdo_mV`` and ``gate_V`` at the 1% point. The
       amplifier's tail current at that point is not printed.
   * - 3
     - The limiter fights the gate driver and loses, so an overload runs to about 190 mA.
     - blocking
     - Every pull-down path of the driver passes one NMOS whose gate is ``lim``.
     - limit bench at every corner and at -20 and 85 C: ``trip_mA``, ``pm_deg`` of the limit
       loop at half VOUT, and ``short_mA`` after a 5 ohm short (row ``short_current``).
   * - 4
     - The search starts before the bias is up, and power-up with EN high never resets the
       logic.
     - serious
     - bias_ok (master current above half and VIN above 1.5 V) holds the logic in reset through
       a two-flop synchroniser, and settle counts from there.
     - wake: ``code_diff`` against the DC search's code for the same sample, row
       ``trim_agreement``. modes: power-up on 10 and 100 us VIN ramps with EN high (rows
       ``powerup_code_fast``, ``powerup_code_slow``). The logic's own bench is on the pending
       list.
   * - 5
     - A single-finger replica puts the trip outside 30 to 50 mA.
     - serious
     - 16 replica fingers spread through the array, ratio 100, and a cascode on the sense
       drain.
     - limit bench with eight mismatch samples (row ``current_limit``). The eight-sample runs at
       ff -20 C and ss 85 C are not recorded yet.
   * - 6
     - FF3 saturates during the soft-start ramp and the output rises at the current limit.
     - serious
     - FF3, and FF1 with FF2, follow the lower of ref and ss, like the main pair.
     - wake ``peak_supply_mA`` from EN to ready (row ``wake_inrush``, at most 21 mA, 0.7 of the
       lowest trip allowed). The enable spike of the first cut is gone (finding 12).
   * - 7
     - The PSRR estimate used half the pass device's gm.
     - serious
     - The second stage's load returns to VIN, so the gate follows VIN at 100 kHz, and the bias
       currents were made independent of VIN.
     - psrr bench at every corner prints ``psrr_db`` and the gate's following of VIN. The loop
       gain and gm_p at 100 kHz are not printed.
   * - 8
     - A soft-start current from the constant-gm bias stretches the ramp to 87 us.
     - serious
     - I_ss is VREF over R_ss, of the same kind as R_lim.
     - wake at every corner prints ``t_ready_us`` (row ``startup_time``).
   * - 9
     - A ringing bond wire doubles the wake's CPU time.
     - serious
     - 1 uF board capacitor at the source and a damped 110 pF on-chip decoupling capacitor.
     - wake prints ``time_points``, row ``wake_time_points`` (at most 120,000).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 30 40

   * - No.
     - Case
     - Outcome
     - Test or run
   * - 1
     - bias_ok turns the regulator off at 1.5 V, above the dropout point.
     - Fixed. bias_ok rises at about 1.49 V and falls only below about 1.30 V.
     - dropout bench prints ``bias_ok_V`` at VIN 1.39 V while VIN falls at 20 mA, row
       ``dropout_bias_ok``.
   * - 2
     - The probe at fb leaves the C_M loop closed, so an oscillating inner loop can pass.
     - Fixed in the bench. The loop bench probes at fb and at the pass gate, which every path
       crosses, and reports the lower margin.
     - loop bench ``pm_fb_deg``, ``pm_gt_deg`` and ``pm_deg``; loadstep ``ring_mV`` (row
       ``load_ringing``).
   * - 3
     - A second load step soon after a release starts from a saturated amplifier.
     - Handled. The load-step bench applies a second 20 mA step 20 us after the release. N1 is
       not clamped, and the second undershoot is smaller than the first.
     - loadstep ``second_undershoot_mV`` (row ``second_step_undershoot``) and
       ``undershoot_mV``, the worse of both steps.
   * - 4
     - A native follower cannot raise the gate after a sudden overload.
     - Not used. The follower is a PMOS with a pull-up from VIN that works with N2 low, and the
       limit device cuts every pull-down.
     - limit bench ``short_mA`` (row ``short_current``).

Findings on the first cut
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - Loop bench, slow_cold, 20 mA: N2 at 0.19 V, the dropout pull-down sinks 7.4 uA, stage two
       is off and the detector path puts a lag doublet below the crossover (38 degrees).
     - blocking
     - Dead-zone detector: a sink of a quarter of its tail takes the detector current first and
       only the excess is mirrored into the pull-down, which stays off above about 115 mV of N2.
       Stage two's sink is 7 uA from its own diode, its devices lvt, its degeneration 75 kohm.
     - loop bench ``pulldown_uA`` (row ``pulldown_in_regulation``), ``phase_margin`` at 0.1, 1
       and 20 mA, ``dropout`` at -20 and 85 C.
   * - 11
     - Samples 3 and 6 at tt end at code 63: stage two has no spare current at N2 = VREF, FF3's
       offset current is about 1 uA a sigma, and the boost units are trimmed in.
     - blocking
     - Input pair 40/2 um lvt, FF3 loads 32/4 um lvt, stage two centred in calibration, and every
       NMOS of the loads, n1 mirrors and boost one 2/10 um lvt unit. The trim range is now about
       +-20 mV at the input.
     - trim bench ``code_margin`` on 8 samples (row ``trim_in_range``), wake ``code_from_edge``
       (rows ``code_range``, ``code_range_corners``), ``output_accuracy``. The boost's own unit
       mismatch is still trimmed in (finding R2).
   * - 12
     - Wake at tt: the driver meets N2 at its calibration level and the opened plates of C_M and
       C_F float, so the supply current reaches 282 mA when calibration ends.
     - blocking
     - C_M's opened plate held at the light-load gate of a 1/1600 copy of the pass device and
       C_F's at VIN, soft-start devices cut at their drains, FF3 wells at VIN, cal released two
       clocks before ss_rst, with fb lifted 30 mV above ss in between and the driver enabled from
       ss_rst (since finding 25, a replica of stage two holds the plate and the driver runs from
       the fall of cal without the lift). The soft-start capacitor is MOS gates (native NMOS to
       VSS since finding 25), whose corner does not add to the resistor's, so the ramp draws 16 to
       20 mA over the corners.
     - wake ``peak_supply_mA`` from EN to ready (row ``wake_inrush``, at most 21 mA).
   * - 13
     - A warm re-enable pushes VOUT 26 to 79 mV high, and the re-wake code differs by up to 18.
     - blocking
     - ss is held on a switched tap of VOUT from reset through calibration, so the ramp starts
       from the present output, and N1 starts near its light-load value (finding 12). With a
       charged output a detector lets 2.4 uA lift the tap about 0.1 V above VREF in the two
       release clocks, so the loop holds VREF from the first clock of the ramp instead of
       waiting for ss to leave the ref devices' shared tails (5.2 mV dip before, 2.9 mV after,
       at tt).
     - wake ``rewake_peak_mV``, ``rewake_time_us``, ``rewake_diff`` on 8 samples and at every
       corner (rows ``rewake_error``, ``rewake_error_corners``, ``rewake_time``,
       ``rewake_agreement``, ``rewake_agreement_samples``).
   * - 14
     - Wake at slow_cold: VOUT still rises 0.24 mV/us at the point where it was read, and the
       time to 1% of the late value is 133 us.
     - blocking
     - The wake holds each condition 118 to 160 us, reads the value at the end and prints its
       change over the last 10 us. The ramp no longer ends in a tail: the soft-start devices are
       the fb devices' twins, the ramp current is fed forward out of N1, and N1 starts near its
       light-load value. The modes bench holds 300 us after the power-ups and the overload
       release. At slow_cold the power-ups overshot about 20 mV and reached 1% of their late
       value 150 and 178 us after VIN was up, because the plate of C_M, behind a lone PMOS
       switch, was not held in calibration; it now passes a transmission gate, and the time to 1%
       is at most 110.3 us. Open: at 0.1 mA the loop crosses over at 4.5 to 6.7 kHz and the
       integrator meets FF3 below it, so after the overload release at fast_hot VOUT still moves
       0.61 mV over the last 10 us of the 300 us hold.
     - wake ``settle_mV`` (row ``wake_settling``), ``startup_time``, modes ``mode_settle_mV``
       (row ``mode_settling``, pending), modes ``mode_time_us`` (row ``mode_time``).
   * - 15
     - The rows with mismatch samples were judged at tt alone.
     - serious
     - The lock has ``output_accuracy_corners`` and ``current_limit_corners``, and judges
       ``output_accuracy`` and ``current_limit`` on their eight samples at every corner.
     - those rows, with the limit's samples at -20 and 85 C.
   * - 16
     - The sense equaliser and the soft-start current loop had no stability figure.
     - serious
     - The limiter brings out a probe pair in each loop, which the level above joins.
     - ``loops`` bench inside the whole regulator at 20 mA, row ``local_loop_stability`` and
       its operating-point rows.
   * - 17
     - A dead bias reads a passing quiescent current, and a dead output a large PSRR.
     - serious
     - Both benches print the output error, bias_ok and the comparator's output where their
       figure is taken.
     - rows ``iq_vout_error``, ``iq_bias_ok``, ``iq_latch``, ``iq_settled``,
       ``psrr_vout_error``, ``psrr_bias_ok``, ``psrr_latch``.
   * - 18
     - The soft-start mirror's m=20 devices share one mismatch draw, and C_M, C_ss and the
       reference filter are wider than one MIM unit.
     - serious
     - Repeated instances; C_M as eight 25 um units, C_ss as four, the reference filter as two
       of 22.6 um.
     - netlist reading; LVS once the blocks are drawn.
   * - 19
     - The sizing comments held at tt only, and the bias falls to 0.59 of nominal at slow_cold.
     - moderate
     - Comments give their range over the corners. The bias itself is unchanged: its current
       is n Ut ln 4 over R, 0.75 of nominal at slow_cold and -20 C.
     - bias bench ``ibias_uA`` at -20 and 85 C (row ``bias_current``).
   * - 20
     - A brownout restart calibrates on a bias that is still starting and leaves VOUT 30 mV low.
     - serious
     - bias_ok passes a 1 to 3 us qualification timer and its start-up detector reads the
       master's copy, so the restarted search runs on a settled bias.
     - modes bench ``brownout_error_mV`` (row ``brownout_recovery``).
   * - 21
     - Release from a 60 mA overload overshoots 33 to 54 mV.
     - serious
     - While the limiter pulls lim down, a NOR of lim and cal cuts both currents into N1, so
       the integrator rides on C_M with VOUT and does not wind down. Holding ss on the divider
       tap instead made the two loops oscillate, and two ways of lifting N1 from lim depended
       on the corner tenfold (see the failure notes).
     - modes ``overload_overshoot_mV`` (row ``overload_release``).
   * - 22
     - At fast_hot bias_ok is high from VIN 0.79 V and chatters; a power-up search runs on a
       creeping bias.
     - serious
     - Start-up detector on the master's copy, comparators parked while the kick runs, and
       the qualification timer.
     - bias bench (rows ``bias_ok_power_up``, ``bias_ok_fast_power_up``,
       ``bias_ok_power_up_edges``, ``bias_ok_enable_edges``, ``bias_ok_rising``,
       ``bias_ok_falling``); modes ``powerup_*`` (rows ``powerup_code_fast``,
       ``powerup_code_slow``, ``mode_error``).
   * - 23
     - A re-enable on the ramp at slow_cold reaches 1% 123.7 us after the second EN edge.
     - moderate
     - The ramp starts from the present output.
     - modes ``ramp_reenable_time_us`` (row ``mode_time``).

Findings on the repaired design
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The trim code and its valid flag were cleared by EN alone, so a power-up with EN tied
       high could skip the search and keep a random code (up to 43 mV at VOUT).
     - serious
     - The code is cleared with the sequencer, from bias_ok through the synchroniser, so every
       start and every loss of bias_ok ends in a new search.
     - modes ``powerup_*`` and ``brownout_error_mV``. Icarus starts the flops unknown, but the
       bench's EN starts low, so a random power-up state is not simulated.
   * - R2
     - The boost units carry eight ninths of n1's current in calibration and nothing in
       regulation, so their unit mismatch (about 1.7 mV sigma at fb) and the pb diode's drain
       voltage, which follows VIN, are never seen by the search; about 12 mV/V of line
       sensitivity follows.
     - serious
     - Partly. Each n1 sink and its boost now sit below an NMOS cascode on a line 0.17 to
       0.26 V above the NMOS bias, and the PMOS side of the mirror is wide enough to keep pb
       above the cascode's source with the whole load current in calibration, so the balance no
       longer follows VIN through pb: the DC search's code moves 0.4 codes from 1.62 to 1.98 V
       at fast_hot, the power-up codes equal the DC search's and line regulation is at most
       1.42 mV/V. The boost units' own mismatch is still trimmed in.
     - ``output_accuracy`` on eight samples at every corner, the line-regulation stretch
       row, modes ``powerup_slow_code``.
   * - R3
     - Enable to 1% at slow_cold: the ramp slows to about 8 mV/us with resistors and
       capacitors high, n1 slews from VIN on 10 pF, and the total reaches 120 to 130 us.
     - serious
     - C_M's plate held at a copy of the light-load gate, the ramp's capacitor of MOS gates,
       matched soft-start devices and the ramp fed forward out of N1 (findings 12 and 14).
     - ``startup_time``, modes ``mode_time``.
   * - R4
     - In a hard short the sense cascode holds sense near 0.63 V, so the replica sees less VSD
       than the main device and a 0 ohm short draws about 1.3 times the trip.
     - serious
     - A low-voltage sink takes the replica's current straight from sense, so a 5 ohm short
       draws 0.86 to 1.02 times the trip. A 0 ohm short now folds back to 0.55 to 0.66 of the
       trip, because the sink has only 44 to 63 mV across it (listed).
     - limit ``short_mA`` (5 ohm, row ``short_current`` at -20 and 85 C); the 0 ohm short was
       run at the three corners while designing, not in CI.
   * - R5
     - The last bits of the search are decided before n1 has come back from the previous
       trial, up to about two codes at slow_cold.
     - moderate
     - Each trial takes three clocks, so N2 has 1250 ns before the strobe.
     - wake ``code_diff`` (row ``trim_agreement``).

Findings on the closed corners
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - PSRR at slow_cold is 25.6 dB. N2 sits at 0.14 V, where the stage two and FF3 sinks load
       it with three times their flat output conductance, so the rejection follows beta gm_FF3
       over N2's conductance to ground; the recorded cause (the gate following a third of the
       ripple) was wrong.
     - blocking
     - A weakly inverted PMOS from VIN, its gate held to ground above 11 to 13 kHz, returns the
       sinks' conductance to N2 through an NMOS on the cascode line, which is off once N2 is
       above a few hundred millivolts (error_amp, supply feedforward into n2).
     - psrr bench at every corner, which prints ``loop_gain_100k_db`` and ``vsg_ripple_db``
       (row ``psrr``); the crossing ss_cold_low in ``make crossings`` (26.4 dB, listed).
   * - 25
     - The soft-start capacitor returns to VIN, so ss follows the supply during the ramp, and a
       power-up or brownout restart on a rising supply draws 27 to 63 mA.
     - serious
     - The capacitor is 35 native NMOS gates returned to VSS, whose capacitance holds from ss at
       0 V to VIN. Power-up with EN high on 300 us and 1 ms ramps is a bench of its own. It
       showed a release that the ramp does not cause: with VIN at 1.5 to 1.6 V the C_M plate
       hold leaves n1 too low, N2 falls and the driver's enable pulls the gate down (420 mA at
       fast_hot, and 411 mA on a plain wake-up at ff, 85 C and 1.62 V). The plate is now held
       by a loop around a replica of stage two, its sink and R2, read through copies of the
       follower and of the pass device, so it follows the supply and the corner; the driver
       runs from the fall of cal, two clocks before the ramp, and the fb lift is gone.
     - powerup bench (rows ``powerup_inrush``, ``powerup_slope``, ``powerup_error``,
       ``powerup_time``, ``powerup_code_300us``, ``powerup_code_1ms``,
       ``powerup_logic_done``); modes (``mode_inrush``, ``mode_slope``); wake
       (``rewake_inrush``, ``wake_slope``).
   * - 26
     - The current limit trips at 29.7 mA in two samples at slow_cold and 85 C, because it is
       centred low to keep a 5 ohm short, which draws 1.2 times the trip, under 50 mA. The trip
       bisection rests on operating points that converge only through the transient fallback.
     - serious
     - A low-voltage sink holds the replica at the main device's VSD below the cascode's reach,
       so a 5 ohm short draws 0.92 to 1.02 times the trip; the limit resistor is 14 kohm. The
       trip is read from a load sweep in a transient.
     - limit bench, eight samples at every corner, -20 and 85 C (rows ``current_limit``,
       ``current_limit_corners``, ``short_current`` at both temperatures,
       ``limit_stability``); loops bench for the sink's own loop (row
       ``local_loop_stability``).
   * - 27
     - Rows judged at too few points: ``rewake_time`` and its sibling rows with samples at tt
       only, ``short_current`` at the corner's temperature only, ``pulldown_in_regulation``
       at the corner's own temperature, the brownout and slow power-up timed from the VIN
       event.
     - serious
     - The rows with samples list every corner, ``short_current`` and
       ``pulldown_in_regulation`` run at -20 and 85 C, and the modes bench times those two
       events from bias_ok rising.
     - the rows themselves.
   * - 28
     - The measurement code inside the decks had no test.
     - moderate
     - The measurements are includes under benches/measure (settling after events, inrush and
       slope windows, ringing, edge counts, the trip), shared by the decks and by test decks of
       known answer in tests/cases.
     - tests/test_measure.py and tests/test_wake.py: a factor of 2, a swapped edge or sign,
       events in both orders, and a missing or garbled input, which must fail.
   * - 29
     - Comments that do not hold at the corners (stage two sourcing 2 to 9 uA, 1.45 uA at
       slow_cold and 20 mA); the dropout pull-down's dead zone has no margin at ss_cold_low
       (detector 0.509 against its 0.509 uA sink with N2 at 124 mV).
     - moderate
     - The comments give their measured range. The dead zone at the crossing is unchanged and
       listed.
     - netlist reading; ``make crossings`` (pending row ``crossing_deadzone``); the four
       samples recorded earlier kept the pull-down under 0.2 nA.

Findings on the loop margins
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 30
     - Limit loop 31.5 degrees in a 5 ohm short, sense equaliser 43.5 degrees at 0.1 mA, both
       at fast_hot.
     - serious
     - Faster low-voltage sink, limit amplifier poles moved up, larger equaliser capacitor.
     - limit and loops benches (``limit_stability``, ``local_loop_stability``).
   * - 31
     - 41.5 degrees at 20 mA with slow devices, VIN at 1.98 V and -20 C, where the crossover
       doubles against the N2 pole.
     - moderate
     - 1 pF lead capacitor across the divider's upper half.
     - loop bench (``phase_margin_supply_temperature``).
