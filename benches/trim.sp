* kalstart raw offset and dc trim search

.param vdd=1.8
* klu gives the same figures as the default solver in three quarters of the time
.options klu
.include dut.spice
vsupply vsup 0 {vdd}
rload vout 0 12k

* raw offset at the middle code
.control
alterparam calv = 0
alterparam d5 = 1
reset
op
let raw_offset_mV = 1000 * (v(vout) - 1.2)
print raw_offset_mV
alterparam calv = 1
alterparam d5 = 0
reset
.endc

.include trim_search.inc

.control
op
let vout_dc_mV = 1000 * v(vout)
echo "dc_code = $trim_code"
print vout_dc_mV

* distance of the code from either end of its range; 0 means the trim ran out
let code = $trim_code
let code_margin = code
if 63 - code < code_margin
  let code_margin = 63 - code
end
print code_margin
.endc
.end
