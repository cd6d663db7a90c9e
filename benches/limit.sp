* kalstart current limit: a resistive load swept into the limit, the limit loop's margin
* at half vout, and a hard short

.param gstart=0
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

* load conductance, swept at dc, and a 5 ohm short that closes in 100 ns at 20 us
vgload gload 0 dc {gstart}
bload vout 0 i = v(vout) * v(gload)
vgshort gshort 0 pwl(0 0 20u 0 20.1u 0.2)
bshort vout 0 i = v(vout) * v(gshort)

* gate probe; the main loop is saturated in the limit, so only the limit loop is seen
vpfb fba fbd dc 0 ac {vfb}
ipfb 0 fbd dc 0 ac {ifb}
vpgt gtp gtd dc 0 ac {vgt}
ipgt 0 gtd dc 0 ac {igt}

.include trim_search.inc

.control
* bisection on the load conductance for the point 1% below regulation
alterparam gstart = 1m
reset
op
let limit = 0.99 * v(vout)
set limit = "$&limit"
set low = 1m
set high = 80m
repeat 10
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam gstart = $middle
  reset
  op
  if v(vout) > $limit
    set low = $middle
  else
    set high = $middle
  end
end
let trip_mA = 1000 * $limit * ($middle + 1 / 12e3)
print trip_mA

* 15 ohm holds vout near 0.6 V in the limit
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

* hard short, read 50 us after it closes
alterparam igt = 0
alterparam gstart = 0
reset
tran 50n 70u
meas tran v_short find v(vout) at=70u
let short_mA = 1000 * v_short * 0.2
print short_mA
.endc
.end
