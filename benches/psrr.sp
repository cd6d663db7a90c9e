* kalstart supply rejection at 100 khz and 20 ma

.include dut.spice
vsupply vsup 0 dc {vdd} ac 1
rload vout 0 60

.include trim_search.inc

.control
ac dec 20 1k 10meg
meas ac vout_100k find vdb(vout) at=100k
meas ac gate_100k find vdb(xdut.gate) at=100k
let psrr_db = -vout_100k
print psrr_db gate_100k
.endc
.end
