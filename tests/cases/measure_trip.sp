* trip measurement on signals of known answer
* vout starts at 0.6 V, rises through the 1% level to 1.2 V, holds, and falls at 1 mV/us from
* 100 us, so it crosses 1.188 V falling at 112 us, where the load conductance is 33.6 mS

vvout vout 0 pwl(0 0.6 5u 1.2 100u 1.2 124u 1.176 130u 1.176)
vgload gload 0 pwl(0 0 200u 0.06)
rvout vout 0 1k
rgload gload 0 1k

.control
set num_threads=1
tran 0.1u 130u
set vout_reg = "1.2"
set trip_rbase = 12k
set trip_cout = 1u
.endc
.include ../../benches/measure/trip.inc
.end
