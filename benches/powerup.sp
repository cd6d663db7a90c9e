* kalstart power-up with en high on slow supply ramps, 300 us and 1 ms, with the calibration logic in icarus

.param vdd=1.8
* klu gives the same figures as the default solver in three quarters of the time
.options klu
.include board.spice
.include ctrl_cosim.spice
.include ../spice/kalstart_core.spice

* supply
* up in 300 us, off from 600 us to 630 us, then up in 1 ms
vsupply vsup 0 pwl(0 0 10u 0 310u {vdd} 600u {vdd} 602u 0 630u 0 1630u {vdd} 1900u {vdd})
vrefsrc vrefs 0 0.6

* en tied to the supply through 1 kohm
ren vsup en 1k

* clock bursts
* bias_ok rises at 1.44 to 1.54 V of vin, so each burst runs from 1.40 V to 1.56 V and on
* for the 45 us of the search and the release. Every edge of a running source costs about a
* dozen time points.
.param burst1 = {10u + 300u * 1.40 / vdd}
.param count1 = {floor((300u * 0.16 / vdd + 45u) / 500n)}
.param burst2 = {630u + 1000u * 1.40 / vdd}
.param count2 = {floor((1000u * 0.16 / vdd + 45u) / 500n)}
vclk1 clkm 0 pulse(0 {vdd} {burst1} 2n 2n 248n 500n {count1})
vclk2 clks clkm pulse(0 {vdd} {burst2} 2n 2n 248n 500n {count2})
rclk clks clk 50

xlogic clk en bias_ok cmp cal strobe ss_rst cal_done d5 d4 d3 d2 d1 d0 vin 0 kalstart_ctrl_cosim
xdut vin 0 vout vref en cal strobe ss_rst d5 d4 d3 d2 d1 d0 bias_ok cmp kalstart_core

* load
* 0.1 ma, and 10 ohm to empty the output while the supply is off
rload vout 0 12k
vgload gload 0 pwl(0 0 602u 0 602.1u 0.1 625u 0.1 625.1u 0)
bload vout 0 i = v(vout) * v(gload)

.control
save v(vout) v(bias_ok) v(cal_done) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) i(lbond) v(xdut.xcore.ss) v(xdut.gate) v(gload)
tran 20n 1900u 0 0.2u

* each power-up, from bias_ok rising to its read 300 us later at the earliest
let inrush_load = v(vout) / 12e3 + v(vout) * v(gload)
let band_target = 1.2
set inrush_events = ( powerup_300us powerup_1ms )
compose inrush_starts values 10e-6 630e-6
compose inrush_reads values 598e-6 1898e-6
compose inrush_waits values 1 1
.endc

.include measure/inrush.inc

.control
let done_low = 10
let k = 0
foreach event $inrush_events
  let read = inrush_reads[k]
  meas tran done find v(cal_done) at=$&read
  let {$event}_error_mV = 1000 * abs(band_late[k] - 1.2)
  let {$event}_time_us = {$event}_ready_us
  if done < done_low
    let done_low = done
  end
  let k = k + 1
end

* codes after each power-up
let powerup_300us_code = 0
let powerup_1ms_code = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  meas tran first find v(d$bit) at=596u
  meas tran second find v(d$bit) at=1896u
  if first > 0.8
    let powerup_300us_code = powerup_300us_code + weight
  end
  if second > 0.8
    let powerup_1ms_code = powerup_1ms_code + weight
  end
  let weight = weight / 2
end

let powerup_error_mV = 1000 * band_worst_error
let powerup_time_us = 1e6 * band_worst_time
let done_V = done_low
let peak_supply_mA = inrush_peak_mA
let slope_mV_us = inrush_slope_mV_us
let time_points = length(time)
print powerup_300us_error_mV powerup_300us_time_us powerup_1ms_error_mV powerup_1ms_time_us
print powerup_error_mV powerup_time_us powerup_300us_code powerup_1ms_code done_V
print peak_supply_mA slope_mV_us time_points
rusage all
wrdata powerup_wave.txt v(vout) v(xdut.xcore.ss) v(bias_ok) v(cal_done) i(lbond) v(xdut.gate)
.endc
.end
