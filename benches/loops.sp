* kalstart local loops: the limiter's sense equaliser and the soft-start current loop, at 20 ma

.param vcg=0 icg=0 vsg=0 isg=0
.include board.spice
.include pins.spice
.include probe_core.spice
.include ../spice/kalstart_core.spice

vsupply vsup 0 {vdd}
vrefsrc vrefs 0 0.6
xdut vin 0 vout vref en cal strobe ss_rst d5 d4 d3 d2 d1 d0 bias_ok cmp
+ cgd cgp sgd sgp probe_limiter
rload vout 0 60

* probes
* x on the amplifier's side, y on the gate it drives
vpcg cgp cgd dc 0 ac {vcg}
ipcg 0 cgd dc 0 ac {icg}
vpsg sgp sgd dc 0 ac {vsg}
ipsg 0 sgd dc 0 ac {isg}

.include trim_search.inc

.control
op
let iload_mA = 1000 * v(vout) / 60
let vout_error_mV = 1000 * (v(vout) - 1.2)
let sense_offset_mV = 1000 * abs(v(xdut.xcore.sense) - v(vout))
let ss_drive_V = v(xdut.xcore.xlim.sres)
let bias_ok_V = v(bias_ok)
print iload_mA vout_error_mV sense_offset_mV ss_drive_V bias_ok_V

alterparam vcg = 1
reset
ac dec 20 100 1g
wrdata loop_sense_v.txt v(cgd) v(cgp) i(vpcg)
alterparam vcg = 0
alterparam icg = 1
reset
ac dec 20 100 1g
wrdata loop_sense_i.txt v(cgd) v(cgp) i(vpcg)

alterparam icg = 0
alterparam vsg = 1
reset
ac dec 20 100 1g
wrdata loop_ss_v.txt v(sgd) v(sgp) i(vpsg)
alterparam vsg = 0
alterparam isg = 1
reset
ac dec 20 100 1g
wrdata loop_ss_i.txt v(sgd) v(sgp) i(vpsg)
.endc
.end
