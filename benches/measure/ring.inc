* ringing left in a window once its monotonic recovery is taken out

* in: vector ring_signal, variables ring_from and ring_to; out: ring_mV
* The magnitude is taken because interpolation leaves a residue of either sign near 1e-8 V.
.control
meas tran ring_pp pp ring_signal from=$ring_from to=$ring_to
meas tran ring_start find ring_signal at=$ring_from
meas tran ring_end find ring_signal at=$ring_to
let ring_mV = 1000 * abs(ring_pp - abs(ring_end - ring_start))
.endc
