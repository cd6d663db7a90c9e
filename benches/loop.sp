* kalstart loop gain by double injection at the feedback tap and at the pass gate

.param vdd=1.8 iload=20m
* klu gives the same margins as the default solver in two thirds of the time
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
rload vout 0 {1.2/iload}

* probes
* y is the forward side of each break, x the returning side
vpfb fba fbd dc 0 ac {vfb}
ipfb 0 fbd dc 0 ac {ifb}
vpgt gtp gtd dc 0 ac {vgt}
ipgt 0 gtd dc 0 ac {igt}

.include trim_search.inc

.control
* the dropout pull-down must carry nothing at the loop's operating point
op
let pulldown_uA = 1e6 * @m.xdut.xcore.xdrv.xdown.msky130_fd_pr__nfet_01v8_lvt[id]
let n2_V = v(xdut.xcore.n2)
let vout_error_mV = 1000 * (v(vout) - 1.2)
let bias_ok_V = v(bias_ok)
print pulldown_uA n2_V vout_error_mV bias_ok_V
alterparam vfb = 1
reset
ac dec 20 10 100meg
wrdata loop_fb_v.txt v(fbd) v(fba) i(vpfb)
alterparam vfb = 0
alterparam ifb = 1
reset
ac dec 20 10 100meg
wrdata loop_fb_i.txt v(fbd) v(fba) i(vpfb)
alterparam ifb = 0
alterparam vgt = 1
reset
ac dec 20 10 100meg
wrdata loop_gt_v.txt v(gtd) v(gtp) i(vpgt)
alterparam vgt = 0
alterparam igt = 1
reset
ac dec 20 10 100meg
wrdata loop_gt_i.txt v(gtd) v(gtp) i(vpgt)
echo "trim_code = $trim_code"
.endc
.end
