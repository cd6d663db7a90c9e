* kalstart wake-up with the calibration logic in icarus: enable, search and soft-start at 0.1 ma,
* vin at 1.62 V and 1.98 V, the same at 20 ma, then a warm re-enable

.param vdd=1.8
.include board.spice
.include ctrl_cosim.spice
.include ../spice/kalstart_core.spice

* supply steps
vsupply vsup 0 pwl(0 {vdd} 160u {vdd} 162u 1.62 176u 1.62 178u 1.98 192u 1.98 194u {vdd}
+ 215u {vdd} 217u 1.62 231u 1.62 233u 1.98 247u 1.98 249u {vdd})
vrefsrc vrefs 0 0.6
vclk clks 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
rclk clks clk 50

* en at 10 us, and low for 10 us from 252 us with the output still charged
venable ens 0 pwl(0 0 10u 0 10.002u {vdd} 252u {vdd} 252.002u 0 262u 0 262.002u {vdd})
ren ens en 1k

xlogic clk en bias_ok cmp cal strobe ss_rst cal_done d5 d4 d3 d2 d1 d0 vin 0 kalstart_ctrl_cosim
xdut vin 0 vout vref en cal strobe ss_rst d5 d4 d3 d2 d1 d0 bias_ok cmp kalstart_core

* 0.1 ma, and 20 ma from 196 us to 250 us
rload vout 0 12k
iload vout 0 pwl(0 0 196u 0 197u 19.9m 250u 19.9m 251u 0)

.control
tran 20n 290u
meas tran vout_settled find v(vout) at=159u
let vout_mV = 1000 * vout_settled
meas tran v_lowvin find v(vout) at=175u
meas tran v_highvin find v(vout) at=191u
meas tran v_load find v(vout) at=214u
meas tran v_load_lowvin find v(vout) at=230u
meas tran v_load_highvin find v(vout) at=246u
let worst = abs(vout_settled - 1.2)
foreach point v_lowvin v_highvin v_load v_load_lowvin v_load_highvin
  if abs($point - 1.2) > worst
    let worst = abs($point - 1.2)
  end
end
let vout_error_mV = 1000 * worst

* the ready time is the last entry into the 1% band around the settled value
let band_low = 0.99 * vout_settled
let band_high = 1.01 * vout_settled
meas tran t_enter when v(vout)=band_low rise=last from=10u to=159u
let t_ready_us = 1e6 * (t_enter - 10u)
meas tran v_peak max v(vout) from=10u to=159u
if v_peak > band_high
  meas tran t_over when v(vout)=band_high fall=last from=10u to=159u
  if t_over > t_enter
    let t_ready_us = 1e6 * (t_over - 10u)
  end
end
meas tran peak_current max i(lbond) from=30u to=120u
let peak_pass_mA = 1000 * peak_current

* trim codes of the first wake-up and of the warm re-enable
let trim_code = 0
let rewake_code = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  meas tran first find v(d$bit) at=159u
  meas tran second find v(d$bit) at=288u
  if first > 0.8
    let trim_code = trim_code + weight
  end
  if second > 0.8
    let rewake_code = rewake_code + weight
  end
  let weight = weight / 2
end
meas tran done_V find v(cal_done) at=288u
let time_points = length(time)
print vout_mV vout_error_mV t_ready_us peak_pass_mA trim_code rewake_code done_V time_points
wrdata wake_wave.txt v(vout) v(xdut.gate) v(xdut.xcore.ss) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
