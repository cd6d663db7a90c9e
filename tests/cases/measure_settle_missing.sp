* settling measurement with no signal given

vsig sig 0 pwl(0 0 10u 0 110u 1.2 900u 1.2)
rsig sig 0 1k

.control
set num_threads=1
tran 100n 900u
let band_target = 1.2
compose band_starts values 10e-6 400e-6
compose band_reads values 300e-6 600e-6
.endc
.include ../../benches/measure/settle.inc
.control
let worst_us = 1e6 * band_worst_time
print worst_us
.endc
.end
