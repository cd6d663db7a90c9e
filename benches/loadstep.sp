* kalstart load steps of 0.1 to 20 ma with 100 ns edges

.param vdd=1.8
.include dut.spice
vsupply vsup 0 {vdd}
rload vout 0 12k

* step up at 5 us, release at 40 us, step up again 20 us after the release
iload vout 0 pwl(0 0 5u 0 5.1u 19.9m 40u 19.9m 40.1u 0 60u 0 60.1u 19.9m)

.include trim_search.inc

.control
tran 10n 100u
meas tran settled find v(vout) at=4.9u
meas tran low_first min v(vout) from=5u to=40u
meas tran high min v(vout) from=5u to=5.01u
meas tran peak max v(vout) from=40u to=60u
meas tran low_second min v(vout) from=60u to=100u
let undershoot_mV = 1000 * (settled - min(low_first, low_second))
let overshoot_mV = 1000 * (peak - settled)
let second_undershoot_mV = 1000 * (settled - low_second)
let ring_signal = v(vout)
set ring_from = "90u"
set ring_to = "100u"
.endc
.include measure/ring.inc
.control
print undershoot_mV overshoot_mV second_undershoot_mV ring_mV
.endc
.end
