* kalstart supply current with en low

.include dut.spice
vsupply vsup 0 {vdd}
rload vout 0 12k

.control
alterparam env = 0
alterparam strv = 1
reset
tran 100n 100u
meas tran isupply avg i(vsupply) from=60u to=100u
let ishdn_nA = -1e9 * isupply
print ishdn_nA
.endc
.end
