* kalstart wake-up with the calibration logic in icarus: enable, search and soft-start at 0.1 ma,
* vin at 1.62 V and 1.98 V, the same at 20 ma, then a warm re-enable

.param vdd=1.8
* klu gives the same figures as the default solver in three quarters of the time
.options klu
.include board.spice
.include ctrl_cosim.spice
.include ../spice/kalstart_core.spice

* supply steps, each held 118 us before it is read
vsupply vsup 0 pwl(0 {vdd} 300u {vdd} 302u 1.62 420u 1.62 422u 1.98 540u 1.98 542u {vdd}
+ 700u {vdd} 702u 1.62 820u 1.62 822u 1.98 940u 1.98 942u {vdd})
vrefsrc vrefs 0 0.6

* clock bursts from each en edge
* The logic stops its own clock in IDLE, so the source runs only from each rise of en
* until the soft-start is released. Every edge of a running source costs about a dozen time points.
vclk1 clkm 0 pulse(0 {vdd} 0 2n 2n 248n 500n 80)
vclk2 clks clkm pulse(0 {vdd} 1105u 2n 2n 248n 500n 100)
rclk clks clk 50

* en at 10 us, and low for 10 us from 1100 us with the output charged
venable ens 0 pwl(0 0 10u 0 10.002u {vdd} 1100u {vdd} 1100.002u 0 1110u 0 1110.002u {vdd})
ren ens en 1k

xlogic clk en bias_ok cmp cal strobe ss_rst cal_done d5 d4 d3 d2 d1 d0 vin 0 kalstart_ctrl_cosim
xdut vin 0 vout vref en cal strobe ss_rst d5 d4 d3 d2 d1 d0 bias_ok cmp kalstart_core

* 0.1 ma, and 20 ma from 542 us to 942 us
rload vout 0 12k
iload vout 0 pwl(0 0 542u 0 543u 19.9m 942u 19.9m 943u 0)

.control
save v(vout) v(bias_ok) v(cmp) v(cal_done) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) i(lbond)
+ v(xdut.gate) v(xdut.xcore.ss)
tran 20n 1272u 0 0.2u

* the first wake-up and the warm re-enable, each from its en edge
let inrush_load = v(vout) / 12e3
let band_target = 1.2
set inrush_events = ( wake rewake )
compose inrush_starts values 10e-6 1110e-6
compose inrush_reads values 300e-6 1270e-6
compose inrush_waits values 0 0
.endc

.include measure/inrush.inc

.control

* settled values, read at the end of each hold
let worst = 0
let settle = 0
let bias_low = 10
foreach read 300e-6 420e-6 540e-6 700e-6 820e-6 940e-6 1270e-6
  meas tran late find v(vout) at=$read
  let before = $read - 10e-6
  meas tran early find v(vout) at=$&before
  meas tran ok find v(bias_ok) at=$read
  if $read < 301e-6
    let vout_settled = late
  end
  if $read < 1100e-6
    if abs(late - 1.2) > worst
      let worst = abs(late - 1.2)
    end
  end
  if abs(late - early) > settle
    let settle = abs(late - early)
  end
  if ok < bias_low
    let bias_low = ok
  end
end
let vout_mV = 1000 * vout_settled
let vout_error_mV = 1000 * worst
let settle_mV = 1000 * settle
let bias_ok_V = bias_low

* ready is the last entry into the 1% band around the value read at 300 us, from en
let t_ready_us = 1e6 * band_time[0]
let peak_supply_mA = wake_peak_mA

* warm re-enable
* the band is around the late value, and a run that never leaves it reads 0
let rewake_error_mV = 1000 * abs(band_late[1] - 1.2)
let rewake_peak_mV = 1000 * band_peak[1]
let rewake_time_us = 1e6 * band_time[1]

* trim codes of the first wake-up and of the warm re-enable, and the latch
let trim_code = 0
let rewake_code = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  meas tran first find v(d$bit) at=1090u
  meas tran second find v(d$bit) at=1268u
  if first > 0.8
    let trim_code = trim_code + weight
  end
  if second > 0.8
    let rewake_code = rewake_code + weight
  end
  let weight = weight / 2
end
meas tran done_V find v(cal_done) at=1268u
meas tran cmp_V find v(cmp) at=1268u
let time_points = length(time)
print vout_mV vout_error_mV settle_mV bias_ok_V t_ready_us peak_supply_mA
let slope_mV_us = inrush_slope_mV_us
print rewake_error_mV rewake_peak_mV rewake_time_us trim_code rewake_code done_V cmp_V time_points
print slope_mV_us
rusage all
wrdata wake_wave.txt v(vout) v(xdut.gate) v(xdut.xcore.ss) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
