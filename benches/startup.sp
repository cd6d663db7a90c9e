* kalstart bias start-up during a 1 ms supply ramp with en high

.include ../spice/bias.spice

vsupply vin 0 pwl(0 0 1m {vdd} 1.2m {vdd})
vrefsrc vrefs 0 0.6
rref vrefs vref 10k
* en rides on the supply through the kit buffer's input
ren vin en 1k
xbias vin 0 en bias_ok ib_amp ib_drv ib_lim ib_dac vref bias
xok bias_ok 0 0 vin vin okb sky130_fd_sc_hd__buf_2
cokb okb 0 2f

* the consumers' diode-connected inputs, each through an ammeter
vmamp vin am 0
xdamp ib_amp ib_amp am am sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmdrv vin ad 0
xddrv ib_drv ib_drv ad ad sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdlim ib_lim ib_lim vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xddac ib_dac ib_dac vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
tran 200n 1.2m
meas tran iamp avg i(vmamp) from=1.15m to=1.2m
meas tran bias_ok_V find v(bias_ok) at=1.2m
let ibias_uA = 1e6 * iamp
print ibias_uA bias_ok_V
.endc
.end
