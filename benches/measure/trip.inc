* trip of a load swept into the limit
* The deck sweeps the load conductance v(gload) up in a transient and sets vout_reg, the
* fixed load trip_rbase and the output capacitor trip_cout. The trip is the current into the
* output where vout first falls 1% below vout_reg. The capacitor's share is taken from the
* slope of vout over 2 us, because near the trip the limit loop and the main loop share the
* gate and the current rings at a few MHz.
.control
let level = 0.99 * $vout_reg
meas tran trip_time when v(vout)=$&level fall=1
let early = trip_time - 1u
let late = trip_time + 1u
meas tran vout_early find v(vout) at=$&early
meas tran vout_late find v(vout) at=$&late
meas tran trip_gload find v(gload) at=$&trip_time
let trip_load = level * (trip_gload + 1 / $trip_rbase)
let trip_charge = $trip_cout * (vout_late - vout_early) / 2u
let trip_mA = 1000 * (trip_load + trip_charge)
print trip_mA
.endc
