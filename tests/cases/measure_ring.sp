* ring measurement on signals of known answer

* a 2 mV peak-to-peak triangle around 1.2 V inside the window
vtri tri 0 pwl(0 1.2 90u 1.2 91u 1.201 92u 1.199 93u 1.201 94u 1.199 95u 1.201 96u 1.199 97u 1.201
+ 98u 1.199 99u 1.201 100u 1.2 101u 1.2)
* a monotonic recovery of 5 mV, rising and falling
vrise rise 0 pwl(0 1.195 90u 1.195 100u 1.2 101u 1.2)
vfall fall 0 pwl(0 1.205 90u 1.205 100u 1.2 101u 1.2)
* 4 mV of ringing that ends before the window
vearly early 0 pwl(0 1.2 80u 1.2 81u 1.202 82u 1.198 83u 1.2 100u 1.2 101u 1.2)
rtri tri 0 1k
rrise rise 0 1k
rfall fall 0 1k
rearly early 0 1k

.control
set num_threads=1
tran 50n 100u
set ring_from = "90u"
set ring_to = "100u"
let ring_signal = v(tri)
.endc
.include ../../benches/measure/ring.inc
.control
let triangle_mV = ring_mV
let ring_signal = v(rise)
.endc
.include ../../benches/measure/ring.inc
.control
let rising_mV = ring_mV
let ring_signal = v(fall)
.endc
.include ../../benches/measure/ring.inc
.control
let falling_mV = ring_mV
let ring_signal = v(early)
.endc
.include ../../benches/measure/ring.inc
.control
let early_mV = ring_mV
print triangle_mV rising_mV falling_mV early_mV
.endc
.end
