* kalstart quiescent current at no load, clock stopped

.include dut.spice
vsupply vsup 0 {vdd}

.include trim_search.inc

* one strobe settles the comparator latch, as the search would have
.control
alterparam strv = 1
reset
tran 20n 60u
meas tran isupply avg i(vsupply) from=40u to=60u
let iq_uA = -1e6 * isupply
print iq_uA
.endc
.end
