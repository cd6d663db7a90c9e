* known answers for the inrush measurement
* vout rises at 20 mV/us from 20 us to 80 us and again from 160 us to 190 us after a drop,
* bias_ok rises at 10 us, the supply carries 3 mA and then 5 mA for 1 us, and a 0.5 mA load
* flows from 170 us

vout vout 0 pwl(0 0 20u 0 80u 1.2 100u 1.2 150u 1.2 151u 0.6 160u 0.6 190u 1.2 300u 1.2)
vok bias_ok 0 pwl(0 0 10u 0 10.01u 1.8 300u 1.8)
isupply 0 supply pwl(0 0 30u 0 31u 3m 32u 0 170u 0 171u 5m 172u 0 300u 0)
lbond supply 0 1n
vload load 0 pwl(0 0 170u 0 170.01u 0.5m 300u 0.5m)
rload load 0 1k

.control
set num_threads=1
tran 20n 300u 0 0.2u
let inrush_load = v(load)
let band_target = 1.2
set inrush_events = ( first second )
compose inrush_starts values 0 145e-6
compose inrush_reads values 130e-6 290e-6
compose inrush_waits values 1 0
.endc

.include ../../benches/measure/inrush.inc
.end
