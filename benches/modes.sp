* kalstart mode changes with the calibration logic in icarus: power-up with en high on a 10 us
* ramp, a re-enable on the soft-start ramp, a brownout, an overload release, power-up on a 100 us ramp

.param vdd=1.8
* klu gives the same figures as the default solver in three quarters of the time
.options klu
.include board.spice
.include ctrl_cosim.spice
.include ../spice/kalstart_core.spice

* supply
* up in 10 us, down to 1.2 V and back at 20 ma, off, then up in 100 us
vsupply vsup 0 pwl(0 0 10u {vdd} 680u {vdd} 740u 1.2 750u 1.2 810u {vdd}
+ 1310u {vdd} 1312u 0 1332u 0 1432u {vdd})
vrefsrc vrefs 0 0.6

* en tied to vin through 1 kohm while the supply ramps, and low from 340 us to 400 us
* and from 465 us to 470 us, which is 65 us into the soft-start ramp
venable ens 0 pwl(0 0 10u {vdd} 340u {vdd} 340.002u 0 400u 0 400.002u {vdd} 465u {vdd}
+ 465.002u 0 470u 0 470.002u {vdd} 1310u {vdd} 1312u 0 1332u 0 1432u {vdd})
ren ens en 1k

* clock bursts
* The logic stops its own clock in IDLE, so the source runs only from each rise of en
* until the soft-start is released, and through the brownout, where bias_ok falls and rises. Every edge of a running source costs about a dozen time points.
vclk1 clk1 0 pulse(0 {vdd} 0 2n 2n 248n 500n 80)
vclk2 clk2 clk1 pulse(0 {vdd} 398u 2n 2n 248n 500n 188)
vclk3 clk3 clk2 pulse(0 {vdd} 715u 2n 2n 248n 500n 250)
vclk4 clks clk3 pulse(0 {vdd} 1390u 2n 2n 248n 500n 140)
rclk clks clk 50

xlogic clk en bias_ok cmp cal strobe ss_rst cal_done d5 d4 d3 d2 d1 d0 vin 0 kalstart_ctrl_cosim
xdut vin 0 vout vref en cal strobe ss_rst d5 d4 d3 d2 d1 d0 bias_ok cmp kalstart_core

* load
* 0.1 ma, 10 ohm to empty the output while en is low, 20 ma through the brownout,
* 60 ma for 20 us, then 0.1 ma in 100 ns
rload vout 0 12k
vgload gload 0 pwl(0 0 340u 0 340.1u 0.1 390u 0.1 390.1u 0 620u 0 620.1u 16.6m
+ 990u 16.6m 990.1u 50m 1010u 50m 1010.1u 0)
bload vout 0 i = v(vout) * v(gload)

.control
save v(vout) v(xdut.xcore.ss) v(xdut.xcore.lim) v(xdut.gate) v(bias_ok) v(cmp) v(cal_done) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ i(lbond) v(gload)
tran 20n 1735u 0 0.2u

* every rise of en or bias_ok, to the read of its mode change
* The power-ups and the brownout start where bias_ok rises, the re-enables at the en edge.
* The re-enable at 400 us is cut by en falling at 465 us, so it is judged to there.
let inrush_load = v(vout) / 12e3 + v(vout) * v(gload)
let band_target = 1.2
set inrush_events = ( powerup_fast reenable ramp_reenable brownout powerup_slow )
compose inrush_starts values 0 400e-6 470e-6 750e-6 1332e-6
compose inrush_reads values 335e-6 465e-6 620e-6 990e-6 1730e-6
compose inrush_waits values 1 0 0 1 1
.endc

.include measure/inrush.inc

.control
* each event, from its start to the end of its hold
* The holds after the power-ups and the overload release run 300 us: at 0.1 mA the loop crosses
* over at 4.5 to 6.7 kHz, and after a step from 20 to 0.1 mA VOUT still moves more than 0.5 mV
* in 10 us 180 us (tt) and 190 us (slow_cold) after the step.
* The brownout and the slow power-up are timed from bias_ok rising, where their sequence restarts,
* and the fast power-up from the end of its 10 us ramp.
let brownout_restart = 1e-6 * brownout_origin_us
let slow_restart = 1e-6 * powerup_slow_origin_us
compose band_starts values 10e-6 470e-6 $&brownout_restart 1010.1e-6 $&slow_restart
compose band_reads values 335e-6 620e-6 990e-6 1310e-6 1730e-6
let band_signal = v(vout)
.endc

.include measure/settle.inc

.control
let k = 0
let bias_low = 10
let done_low = 10
foreach event powerup_fast ramp_reenable brownout overload powerup_slow
  let read = band_reads[k]
  meas tran ok find v(bias_ok) at=$&read
  meas tran done find v(cal_done) at=$&read
  let {$event}_error_mV = 1000 * abs(band_late[k] - 1.2)
  let {$event}_time_us = 1e6 * band_time[k]
  let {$event}_settle_mV = 1000 * band_settle[k]
  if ok < bias_low
    let bias_low = ok
  end
  if done < done_low
    let done_low = done
  end
  let k = k + 1
end

* overload release, against the settled 20 ma value before it
meas tran before_overload find v(vout) at=990u
meas tran after_release max v(vout) from=1010.1u to=1310u
let overload_overshoot_mV = 1000 * (after_release - before_overload)

* codes after each power-up
let powerup_fast_code = 0
let powerup_slow_code = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  meas tran fast find v(d$bit) at=335u
  meas tran slow find v(d$bit) at=1728u
  if fast > 0.8
    let powerup_fast_code = powerup_fast_code + weight
  end
  if slow > 0.8
    let powerup_slow_code = powerup_slow_code + weight
  end
  let weight = weight / 2
end

meas tran cmp_V find v(cmp) at=1728u
let mode_error_mV = 1000 * band_worst_error
let mode_time_us = 1e6 * band_worst_time
let mode_settle_mV = 1000 * band_worst_settle
let bias_ok_V = bias_low
let done_V = done_low
let time_points = length(time)
print powerup_fast_error_mV powerup_fast_time_us ramp_reenable_error_mV ramp_reenable_time_us
print brownout_error_mV brownout_time_us overload_error_mV overload_time_us overload_overshoot_mV
print powerup_slow_error_mV powerup_slow_time_us powerup_fast_code powerup_slow_code
print powerup_fast_settle_mV ramp_reenable_settle_mV brownout_settle_mV overload_settle_mV powerup_slow_settle_mV
let peak_supply_mA = inrush_peak_mA
let excess_mA = inrush_excess_mA
let slope_mV_us = inrush_slope_mV_us
print mode_error_mV mode_time_us mode_settle_mV bias_ok_V done_V cmp_V time_points
print peak_supply_mA excess_mA slope_mV_us
rusage all
wrdata modes_wave.txt v(vout) v(xdut.xcore.ss) v(xdut.xcore.lim) v(xdut.gate) v(bias_ok) v(cal_done) i(lbond) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
