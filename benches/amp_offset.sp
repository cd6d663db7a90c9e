* kalstart error amplifier block bench, input offset at the middle trim code

.param vdd=1.8
.include ../spice/error_amp.spice
.include ../spice/bias.spice
.include ../spice/trim_dac.spice
.include ../spice/gate_driver.spice
.include ../spice/pass_device.spice
.include ../spice/cal_comparator.spice
.include ../spice/divider.spice

vsupply vin 0 {vdd}

* the amplifier's own supply current
vamp vin vin_amp 0

* reference through the bench's 10 kohm, 2 pf on chip
vrefsrc vrefs 0 0.6
rref vrefs vref 10k
xcref1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xcref2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
cwref vref 0 20f

* output at 1.2 V plus a step near zero for the balance search, whose bracket has six digits
vbase base 0 1.2
vstep vout base dc 0 ac 1
xdiv vout fb 0 divider
cwfb fb 0 15f

* logic pins through 1 kohm, en high, cal low, strobe low, code 100000
ven ens 0 {vdd}
ren ens en 1k
vcal cals 0 0
rcal cals cal 1k
vstr strs 0 0
rstr strs strobe 1k
vd5 d5s 0 {vdd}
rd5 d5s d5 1k
vd4 d4s 0 0
rd4 d4s d4 1k
vd3 d3s 0 0
rd3 d3s d3 1k
vd2 d2s 0 0
rd2 d2s d2 1k
vd1 d1s 0 0
rd1 d1s d1 1k
vd0 d0s 0 0
rd0 d0s d0 1k

* bias, with the limiter's mirror input on its share
xbias vin 0 en bias_ok ib_amp ib_drv ib_lim ib_dac vref bias
cok bias_ok 0 2f
xlimdiode ib_lim ib_lim vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim dac at the middle code
xdac vin 0 ib_dac d5 d4 d3 d2 d1 d0 trimp trimn trim_dac
cwtp trimp 0 10f
cwtn trimn 0 10f

* soft-start past vref, and the limiter's outputs out of the limit
* ss charges to near vin once the ramp is over, which turns the ramp's steering device off,
* and lim rests at vin while the output current is below the trip
xssup ss 0 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xramp ramp ss vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlimup lim 0 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

xamp vin_amp 0 vref ss fb vout n2 ib_amp trimp trimn cal ramp lim en error_amp

* n2's loads, the driver on the pass gate and the comparator's input
* the replica's drain is on vout, where the limiter's equaliser holds it
xdrv vin 0 n2 gate ib_drv en lim gate_driver
xpass vin gate vout vout pass_device
xcmp vin 0 n2 vref strobe q cal_comparator
cq q 0 2f
cwn2 n2 0 15f

* balance of fb against vref with n2 at vref, then n2's level and the supply current there
.control
set balance_source = vstep
set balance_low = -0.12
set balance_high = 0.12
set balance_steps = 24
.endc
.include measure/balance.inc

.control
let n2_V = v(n2)
let amp_supply_uA = 1e6 * i(vamp)
print n2_V amp_supply_uA
.endc

.end
