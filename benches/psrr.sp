* kalstart supply rejection at 100 khz and 20 ma

.param vac=1 vfb=0 ifb=0
.include board.spice
.include pins.spice
.include probe_core.spice
.include ../spice/kalstart_core.spice

vrefsrc vrefs 0 0.6
xdut vin 0 vout vref en cal strobe ss_rst d5 d4 d3 d2 d1 d0 bias_ok cmp
+ fbd fba gate gate probe_core
vsupply vsup 0 dc {vdd} ac {vac}
rload vout 0 60

* loop probe at the feedback tap, idle while the supply is driven
vpfb fba fbd dc 0 ac {vfb}
ipfb 0 fbd dc 0 ac {ifb}

.include trim_search.inc

.control
* the operating point of the measurement must be a regulating one
op
let vout_error_mV = 1000 * abs(v(vout) - 1.2)
let bias_ok_V = v(bias_ok)
let cmp_V = v(cmp)
let cmp_low = abs(v(cmp))
let cmp_high = abs(v(vin) - v(cmp))
let cmp_rail_mV = 1000 * ((cmp_low lt cmp_high) * cmp_low + (cmp_low ge cmp_high) * cmp_high)
print vout_error_mV bias_ok_V cmp_V cmp_rail_mV

ac dec 20 1k 10meg
meas ac vout_100k find vdb(vout) at=100k
meas ac gate_100k find vdb(gate) at=100k
let vsg_ripple = db((v(vin) - v(gate)) / v(vin))
meas ac vsg_ripple_db find vsg_ripple at=100k
let psrr_db = -vout_100k
print psrr_db gate_100k vsg_ripple_db

* loop gain at 100 khz by double injection, x the divider side and y the amplifier side
alterparam vac = 0
alterparam vfb = 1
reset
ac lin 1 100k 100k
let tv = -v(fbd) / v(fba)
let tv_re = real(tv)
let tv_im = imag(tv)
set tv_re = "$&tv_re"
set tv_im = "$&tv_im"
alterparam vfb = 0
alterparam ifb = 1
reset
ac lin 1 100k 100k
let forward = -i(vpfb)
let ti = (1 - forward) / forward
let tv = $tv_re + j($tv_im)
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let loop_gain_100k_db = db(loop_gain)
let loop_phase_100k_deg = 180 / pi * cph(loop_gain)
print loop_gain_100k_db loop_phase_100k_deg
.endc
.end
