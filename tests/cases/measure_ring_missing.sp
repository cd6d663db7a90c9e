* ring measurement with no signal given

vflat flat 0 1.2
rflat flat 0 1k

.control
set num_threads=1
tran 50n 100u
set ring_from = "90u"
set ring_to = "100u"
.endc
.include ../../benches/measure/ring.inc
.control
print ring_mV
.endc
.end
