* settling measurement on signals of known answer

* a rise from 0 V at 10 us to 1.2 V at 110 us, inside 1% from 109 us
* an overshoot to 1.26 V at 401 us falling to 1.2 V at 461 us, inside 1% from 449 us
* a drift of 1 mV over the last 10 us before 890 us, never outside the band
vsig sig 0 pwl(0 0 10u 0 110u 1.2 400u 1.2 401u 1.26 461u 1.2 880u 1.2 890u 1.201 900u 1.201)
rsig sig 0 1k

.control
set num_threads=1
tran 100n 900u
let band_signal = v(sig)
let band_target = 1.2
compose band_starts values 10e-6 400e-6 700e-6
compose band_reads values 300e-6 600e-6 890e-6
.endc
.include ../../benches/measure/settle.inc
.control
let forward_rise_us = 1e6 * band_time[0]
let forward_overshoot_us = 1e6 * band_time[1]
let forward_drift_us = 1e6 * band_time[2]
let forward_drift_settle_mV = 1000 * band_settle[2]
let forward_overshoot_peak_mV = 1000 * band_peak[1]
let forward_worst_us = 1e6 * band_worst_time
let forward_worst_settle_mV = 1000 * band_worst_settle
let forward_worst_error_mV = 1000 * band_worst_error
compose band_starts values 700e-6 400e-6 10e-6
compose band_reads values 890e-6 600e-6 300e-6
.endc
.include ../../benches/measure/settle.inc
.control
let reverse_rise_us = 1e6 * band_time[2]
let reverse_overshoot_us = 1e6 * band_time[1]
let reverse_worst_us = 1e6 * band_worst_time
let reverse_worst_error_mV = 1000 * band_worst_error
print forward_rise_us forward_overshoot_us forward_drift_us forward_drift_settle_mV
print forward_overshoot_peak_mV forward_worst_us forward_worst_settle_mV forward_worst_error_mV
print reverse_rise_us reverse_overshoot_us reverse_worst_us reverse_worst_error_mV
.endc
.end
