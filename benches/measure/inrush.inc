* peak supply current and output slope of each start

.control
set inrush_plot = $curplot

* vout on a uniform grid, for its rise over each microsecond
linearize v(vout)
let inrush_vout = v(vout)
let inrush_grid = time[1] - time[0]
let inrush_span = floor(1e-6 / inrush_grid + 0.5)
let inrush_points = length(inrush_vout)
let inrush_rise = (inrush_vout[inrush_span, inrush_points - 1] - inrush_vout[0, inrush_points - 1 - inrush_span]) / (inrush_span * inrush_grid)
let inrush_first = time[0]
set inrush_uniform = $curplot
setplot $inrush_plot
let inrush_rise = {$inrush_uniform}.inrush_rise
let inrush_first = {$inrush_uniform}.inrush_first
let inrush_grid = {$inrush_uniform}.inrush_grid
let inrush_span = {$inrush_uniform}.inrush_span

* The deck names the events in inrush_events and gives, one entry an event, inrush_starts,
* inrush_reads and inrush_waits, the load's current against time in inrush_load and the output's
* target in band_target. An event with a wait starts where bias_ok next rises through 0.7 V, one
* without at its en edge. Ready is VOUT's last entry into 1% of its value at the read, from the
* settling include, whose figures the deck can use too. A bias_ok that never rises fails the
* measurement, which the bench reports as an error.
let inrush_origins = inrush_starts * 1
let inrush_index = 0
foreach event $inrush_events
  if inrush_waits[inrush_index] > 0.5
    let origin = inrush_starts[inrush_index]
    let read = inrush_reads[inrush_index]
    meas tran ok_rise when v(bias_ok)=0.7 rise=1 from=$&origin to=$&read
    let inrush_origins[inrush_index] = ok_rise
  end
  let inrush_index = inrush_index + 1
end
let band_signal = v(vout)
let band_starts = inrush_origins
let band_reads = inrush_reads
.endc

.include settle.inc

.control
let inrush_excess = i(lbond) - inrush_load
let inrush_peak_mA = 0
let inrush_excess_mA = 0
let inrush_slope = 0
let inrush_index = 0
foreach event $inrush_events
  let origin = inrush_origins[inrush_index]
  let ready = origin + band_time[inrush_index]

  * an output that never leaves the band is judged over the whole hold
  let until = ready
  if ready - origin < 2e-6
    let until = inrush_reads[inrush_index]
  end
  meas tran peak max i(lbond) from=$&origin to=$&until
  meas tran excess max inrush_excess from=$&origin to=$&until
  let first = floor((origin - inrush_first) / inrush_grid)
  let last = floor((until - inrush_first) / inrush_grid) - inrush_span
  if last < first
    let last = first
  end
  let slope = vecmax(inrush_rise[first, last])

  let {$event}_origin_us = 1e6 * origin
  let {$event}_ready_us = 1e6 * (ready - origin)
  let {$event}_peak_mA = 1000 * peak
  let {$event}_excess_mA = 1000 * excess
  let {$event}_slope_mV_us = 1e-3 * slope
  print {$event}_origin_us {$event}_ready_us {$event}_peak_mA {$event}_excess_mA {$event}_slope_mV_us
  if 1000 * peak > inrush_peak_mA
    let inrush_peak_mA = 1000 * peak
  end
  if 1000 * excess > inrush_excess_mA
    let inrush_excess_mA = 1000 * excess
  end
  if 1e-3 * slope > inrush_slope
    let inrush_slope = 1e-3 * slope
  end
  let inrush_index = inrush_index + 1
end
let inrush_slope_mV_us = inrush_slope
print inrush_peak_mA inrush_excess_mA inrush_slope_mV_us
.endc
