* kalstart line regulation at 20 ma

.include dut.spice
vsupply vsup 0 {vdd}
rload vout 0 60

.include trim_search.inc

.control
dc vsupply 1.62 1.98 0.36
let reg_mV_per_V = 1000 * abs(v(vout)[1] - v(vout)[0]) / 0.36
print reg_mV_per_V
.endc
.end
