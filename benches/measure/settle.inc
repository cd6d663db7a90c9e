* settling after each of a list of events

* in: vector band_signal, vectors band_starts and band_reads (two or more events, equal in
* length, each read at least 10 us after its start) and band_target
* out, one entry an event: band_late (value at the read), band_time (start to the last entry
* into 1% of the late value, 0 if it never leaves), band_settle (change over the last 10 us
* before the read), band_peak (largest distance from band_target between start and read);
* the largest time and settling as band_worst_time and band_worst_settle, and band_worst_error
* as the largest |late - band_target|
.control
unlet band_late band_time band_settle band_peak
unlet band_worst_time band_worst_settle band_worst_error
let band_ready = 0
let band_ready = (length(band_signal) gt 1) and (length(band_target) eq 1)
let band_count = 0
let band_count = length(band_starts)
let band_order = 0
let band_order = (band_count eq length(band_reads)) and (vecmin(band_reads - band_starts) ge 10e-6)
if band_ready eq 0
  echo "Error: settle.inc needs band_signal and band_target"
else
if band_count lt 2
  echo "Error: settle.inc needs two or more events"
else
if band_order eq 0
  echo "Error: band_reads must match band_starts, each read 10 us or more after its start"
else
let band_late = band_starts * 0
let band_time = band_starts * 0
let band_settle = band_starts * 0
let band_peak = band_starts * 0
let band_k = 0
while band_k < band_count
  let band_from = band_starts[band_k]
  let band_to = band_reads[band_k]
  let band_before = band_to - 10e-6
  meas tran band_value find band_signal at=$&band_to
  meas tran band_early find band_signal at=$&band_before
  meas tran band_high max band_signal from=$&band_from to=$&band_to
  meas tran band_low min band_signal from=$&band_from to=$&band_to
  let band_upper = 1.01 * band_value
  let band_lower = 0.99 * band_value
  let band_back = band_from

  * a crossing is looked for only where the band was left, since a failed measure keeps its old value
  if band_high > band_upper
    meas tran band_fall when band_signal=band_upper fall=last from=$&band_from to=$&band_to
    let band_back = band_fall
  end
  if band_low < band_lower
    meas tran band_rise when band_signal=band_lower rise=last from=$&band_from to=$&band_to
    if band_rise > band_back
      let band_back = band_rise
    end
  end

  let band_late[band_k] = band_value
  let band_time[band_k] = band_back - band_from
  let band_settle[band_k] = abs(band_value - band_early)
  let band_peak[band_k] = max(band_high - band_target, band_target - band_low)
  let band_k = band_k + 1
end
let band_worst_time = vecmax(band_time)
let band_worst_settle = vecmax(band_settle)
let band_worst_error = vecmax(abs(band_late - band_target))
end
end
end
.endc
