Design review
=============

The plan was reviewed before design work began, and a second set of cases was worked through
the plan and the specification later. Each finding is listed with its failing case, its
severity, the fix that the design carries and the bench or run that covers it. Every figure
below comes from the schematic, from the CI sign-off run reported in the README, except the
bias_ok thresholds, which come from the bias block's own bench run at the three corners while
designing.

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
       ``trim_agreement``; 1 at tt, 0 at fast_hot and 2 at slow_cold, which is open. The logic
       bench case and the wake during a VIN ramp with EN high are not built; the logic's bench
       is on the pending list.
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
     - wake prints ``peak_pass_mA`` during the ramp, compared here with the limit bench's trip
       at the same corner, both from the CI sign-off run. The case is open: the peak is 39.1 mA
       at tt (trip 34.3 mA), 25.5 mA at slow_cold (trip 32.8 mA) and 80.6 mA at fast_hot (trip
       37.5 mA), all above 0.7 of the trip. The peak comes when the driver is enabled at the end
       of calibration, before the ramp, because N2 still sits near VREF and the follower takes
       the gate down at once.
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
