* kalstart quiescent current at no load, clock stopped

.include dut.spice
vsupply vsup 0 {vdd}

.include trim_search.inc

* one strobe settles the comparator latch, as the search would have
.control
alterparam strv = 1
reset
tran 20n 60u
meas tran isupply avg i(vsupply) from=40u to=60u
meas tran ifirst avg i(vsupply) from=40u to=50u
meas tran isecond avg i(vsupply) from=50u to=60u
let iq_uA = -1e6 * isupply
let iq_drift_pct = 100 * abs(isecond - ifirst) / abs(isupply)
print iq_uA iq_drift_pct

* the regulator must be alive in the window
meas tran vout_avg avg v(vout) from=40u to=60u
meas tran bias_ok_V min v(bias_ok) from=40u to=60u
meas tran cmp_max max v(cmp) from=40u to=60u
meas tran cmp_min min v(cmp) from=40u to=60u
meas tran vin_min min v(vin) from=40u to=60u
let vout_error_mV = 1000 * abs(vout_avg - 1.2)
let cmp_low = abs(cmp_min)
let cmp_high = abs(vin_min - cmp_max)
let cmp_rail_mV = 1000 * ((cmp_low lt cmp_high) * cmp_low + (cmp_low ge cmp_high) * cmp_high)
let cmp_V = cmp_max
print vout_error_mV bias_ok_V cmp_V cmp_rail_mV
.endc
.end
