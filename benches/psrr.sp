* kalstart supply rejection at 100 khz and 20 ma

.include dut.spice
vsupply vsup 0 dc {vdd} ac 1
rload vout 0 60

.include trim_search.inc

.control
* the operating point of the measurement must be a regulating one
op
let vout_error_mV = 1000 * abs(v(vout) - 1.2)
let bias_ok_V = v(bias_ok)
let cmp_V = v(cmp)
let cmp_low = abs(v(cmp))
let cmp_high = abs(v(vin) - v(cmp))
let cmp_rail_mV = 1000 * ((cmp_low lt cmp_high) * cmp_low + (cmp_low ge cmp_high) * cmp_high)
print vout_error_mV bias_ok_V cmp_V cmp_rail_mV

ac dec 20 1k 10meg
meas ac vout_100k find vdb(vout) at=100k
meas ac gate_100k find vdb(xdut.gate) at=100k
let psrr_db = -vout_100k
print psrr_db gate_100k
.endc
.end
