* kalstart current limit: a resistive load swept into the limit, the limit loop's margin
* at half vout and in a 5 ohm short, and a hard short

.param sweep=0 tramp=1000u gstart=0 short=0
* klu takes a sixth less time, and moves the trip by under 1% against the default solver
.options klu
.param vfb=0 ifb=0 vgt=0 igt=0
.include board.spice
.include pins.spice
.include probe_core.spice
.include ../spice/kalstart_core.spice

vsupply vsup 0 {vdd}
vrefsrc vrefs 0 0.6
xdut vin 0 vout vref en cal strobe ss_rst d5 d4 d3 d2 d1 d0 bias_ok cmp
+ fbd fba gtd gtp probe_core
rbase vout 0 12k

* load conductance
* The sweep runs from 1.2 mA to 24 mA by 300 us, then up to 55 mA at 1.2 V over tramp. A sweep
* twice as slow reads the trip 0.4% higher at fast_hot and -20 C; one twice as fast reaches the
* limit before the limit amplifier has slewed and reads 2.7% high.
vgload gload 0 pwl(0 {sweep * 1m} 100u {sweep * 1m} 300u {sweep * 20m} {300u + tramp} {sweep * 46m})
bload vout 0 i = v(vout) * v(gload)
vgfixed gfixed 0 dc {gstart}
bfixed vout 0 i = v(vout) * v(gfixed)

* a 5 ohm short that closes in 100 ns at 20 us
vgshort gshort 0 pwl(0 0 20u 0 20.1u {short})
bshort vout 0 i = v(vout) * v(gshort)

* gate probe; the main loop is saturated in the limit, so only the limit loop is seen
vpfb fba fbd dc 0 ac {vfb}
ipfb 0 fbd dc 0 ac {ifb}
vpgt gtp gtd dc 0 ac {vgt}
ipgt 0 gtd dc 0 ac {igt}

.control
* mid-scale trim
* The trip is read against the regulated output of the same trim code, so the trim search
* and its six operating points are left out.
alterparam calv = 0
alterparam d5 = 1

* load sweep, stopped once vout is well past the trip
alterparam sweep = 1
reset
stop when time > 300u when v(vout) < 1.15
tran 10u 1300u
meas tran vout_reg find v(vout) at=90u
set vout_reg = "$&vout_reg"
set trip_rbase = 12k
set trip_cout = 1u
.endc

.include measure/trip.inc

.control
* hard short from regulation, read 50 us after it closes
alterparam sweep = 0
alterparam short = 0.2
reset
tran 0.5u 70u
meas tran v_short find v(vout) at=70u
let short_mA = 1000 * v_short * 0.2
print short_mA

* 15 ohm holds vout near 0.6 V in the limit
alterparam short = 0
alterparam gstart = 66.7m
reset
op
let half_vout_V = v(vout)
print half_vout_V
alterparam vgt = 1
reset
ac dec 20 10 100meg
wrdata loop_gt_v.txt v(gtd) v(gtp) i(vpgt)
alterparam vgt = 0
alterparam igt = 1
reset
ac dec 20 10 100meg
wrdata loop_gt_i.txt v(gtd) v(gtp) i(vpgt)

* 5 ohm holds vout near 0.2 V, where the low-voltage sink carries the replica's current
alterparam igt = 0
alterparam gstart = 0.2
reset
op
let short_vout_V = v(vout)
print short_vout_V
alterparam vgt = 1
reset
ac dec 20 10 100meg
wrdata loop_short_v.txt v(gtd) v(gtp) i(vpgt)
alterparam vgt = 0
alterparam igt = 1
reset
ac dec 20 10 100meg
wrdata loop_short_i.txt v(gtd) v(gtp) i(vpgt)
.endc
.end
