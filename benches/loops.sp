* kalstart local loops: the limiter's sense equaliser and the soft-start current loop at 20 ma,
* the sense equaliser again at 0.1 ma, and the low-voltage sink in a 5 ohm short

.param vcg=0 icg=0 vsg=0 isg=0 vlg=0 ilg=0 gshort=0 rl=60
* klu gives the same margins as the default solver in less time
.options klu
.include board.spice
.include pins.spice
.include probe_core.spice
.include ../spice/kalstart_core.spice

vsupply vsup 0 {vdd}
vrefsrc vrefs 0 0.6
xdut vin 0 vout vref en cal strobe ss_rst d5 d4 d3 d2 d1 d0 bias_ok cmp
+ cgd cgp sgd sgp lgd lgp probe_limiter
rload vout 0 {rl}
vgshort gshort 0 dc {gshort}
bshort vout 0 i = v(vout) * v(gshort)

* probes
* x on the amplifier's side, y on the gate it drives
vpcg cgp cgd dc 0 ac {vcg}
ipcg 0 cgd dc 0 ac {icg}
vpsg sgp sgd dc 0 ac {vsg}
ipsg 0 sgd dc 0 ac {isg}
vplg lgp lgd dc 0 ac {vlg}
iplg 0 lgd dc 0 ac {ilg}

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

* at 0.1 ma the replica carries about 1 ua
alterparam icg = 0
alterparam rl = 12k
reset
op
let light_iload_mA = v(vout) / 12
let light_sense_offset_mV = 1000 * abs(v(xdut.xcore.sense) - v(vout))
print light_iload_mA light_sense_offset_mV
alterparam vcg = 1
reset
ac dec 20 100 1g
wrdata loop_light_v.txt v(cgd) v(cgp) i(vpcg)
alterparam vcg = 0
alterparam icg = 1
reset
ac dec 20 100 1g
wrdata loop_light_i.txt v(cgd) v(cgp) i(vpcg)

alterparam icg = 0
alterparam rl = 60
alterparam vsg = 1
reset
ac dec 20 100 1g
wrdata loop_ss_v.txt v(sgd) v(sgp) i(vpsg)
alterparam vsg = 0
alterparam isg = 1
reset
ac dec 20 100 1g
wrdata loop_ss_i.txt v(sgd) v(sgp) i(vpsg)

* the sink runs only once the cascode has no headroom, so it is broken in a short
alterparam isg = 0
alterparam gshort = 0.2
alterparam vlg = 1
reset
op
let short_vout_V = v(vout)
let short_sense_offset_mV = 1000 * (v(xdut.xcore.sense) - v(vout))
print short_vout_V short_sense_offset_mV
* the sink's pair drives a high-impedance gate, so its dominant pole sits far below 100 Hz
ac dec 20 1m 1g
wrdata loop_sink_v.txt v(lgd) v(lgp) i(vplg)
alterparam vlg = 0
alterparam ilg = 1
reset
ac dec 20 1m 1g
wrdata loop_sink_i.txt v(lgd) v(lgp) i(vplg)
.endc
.end
