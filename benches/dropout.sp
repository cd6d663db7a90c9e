* kalstart dropout at 20 ma, vin lowered slowly

.param vdd=1.8
.include dut.spice
vsupply vsup 0 pwl(0 {vdd} 20u {vdd} 520u 1.1)
rload vout 0 60

.include trim_search.inc

.control
tran 50n 520u
meas tran regulated find v(vout) at=19u
let limit = 0.99 * regulated
meas tran t_drop when v(vout)=limit fall=1
meas tran vin_drop find v(vin) at=t_drop
meas tran gate_V find v(xdut.gate) at=t_drop
let vdo_mV = 1000 * (vin_drop - limit)
print vdo_mV gate_V

* the logic must still see bias_ok where the specification's dropout ends
meas tran t_floor when v(vin)=1.39 fall=1
meas tran bias_ok_V find v(bias_ok) at=t_floor
meas tran vout_floor_V find v(vout) at=t_floor
print bias_ok_V vout_floor_V
echo "trim_code = $trim_code"
.endc
.end
