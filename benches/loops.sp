* kalstart local loops: the limiter's sense equaliser carrying 20 mA and the soft-start current loop

.param vcg=0 icg=0 vsg=0 isg=0
.include ../spice/bias.spice
.include ../spice/pass_device.spice
.include ../spice/current_limiter.spice

vsupply vin 0 {vdd}
vrefsrc vrefs 0 0.6
rref vrefs vref 10k
cref vref 0 2p
ren vin en 1k
rssr ss_rst 0 1k

* bias and its other consumers
xbias vin 0 en bias_ok ib_amp ib_drv ib_lim ib_dac vref bias
xdamp ib_amp ib_amp vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddrv ib_drv ib_drv vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddac ib_dac ib_dac vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pass device and limiter, both loops broken
xpass vin gate vout sense pass_device
xlim vin 0 sense vout vref ib_lim lim ss ss_rst en cgd cgp sgd sgp limiter_loops

* output at 20 mA
cout vout vesr 1u
resr vesr 0 10m
rload vout 0 60

* the gate is servoed to 1.2 V at the output with a pole far below the loops, so it is still in ac
vset vset 0 1.2
gservo 0 servo vout vset 1m
cservo servo 0 1
rservo servo 0 1g
egate gate 0 servo 0 1
.nodeset v(servo)=0.8

* probes: x on the amplifier's side, y on the gate it drives
vpcg cgp cgd dc 0 ac {vcg}
ipcg 0 cgd dc 0 ac {icg}
vpsg sgp sgd dc 0 ac {vsg}
ipsg 0 sgd dc 0 ac {isg}

.control
op
let iload_mA = 1000 * v(vout) / 60

let sense_offset_mV = 1000 * abs(v(sense) - v(vout))
let ss_drive_V = v(xlim.sres)
print iload_mA sense_offset_mV ss_drive_V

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
