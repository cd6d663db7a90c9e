* kalstart noise at the comparator input during calibration, at the code that the search finds

.include dut.spice
vsupply vsup 0 {vdd}
rload vout 0 12k

* a source for the noise command, which needs one; only the output noise is used
vnoise nin 0 dc 0 ac 1
rnoise nin 0 1k

.include trim_search.inc

.control
alterparam calv = 1
reset
op
let n2_code = v(xdut.xcore.n2)
set n2_code = "$&n2_code"

* n2's step for one code, from flipping the last bit
let lsb = $trim_code - 2 * floor($trim_code / 2)
set lsb = "$&lsb"
if $lsb > 0.5
  alterparam d0 = 0
else
  alterparam d0 = 1
end
reset
op
let n2_step_mV = 1000 * abs(v(xdut.xcore.n2) - $n2_code)
set n2_step_mV = "$&n2_step_mV"
if $lsb > 0.5
  alterparam d0 = 1
else
  alterparam d0 = 0
end
reset

* ngspice has no periodic noise analysis, so this is the amplifier's stationary noise at n2,
* loaded by the comparator's input, integrated over 1 khz to 100 mhz
noise v(xdut.xcore.n2) vnoise dec 20 1k 100meg
let n2_noise_uV = 1e6 * onoise_total
let noise_codes = n2_noise_uV / (1000 * $n2_step_mV)
echo "n2_step_mV = $n2_step_mV"
print n2_noise_uV noise_codes
.endc
.end
