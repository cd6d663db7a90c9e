* balance measurement on an amplifier of known answer
* n2 is 0.6 V plus 1000 times fb - vref - 4 mV, limited to 0.05 and 1.15 V, so the balance is
* at fb - vref = 4 mV with a gain of 60 dB

vrefsrc vrefs 0 0.6
rref vrefs vref 10k
vbase base 0 1.2
vstep vout base dc 0 ac 1
rtop vout fb 100k
rbottom fb 0 100k
bamp n2 0 v = 0.6 + 0.55 * tanh(1000 * (v(fb) - v(vref) - 4m) / 0.55)
rn2 n2 0 1meg

.control
set num_threads=1
set balance_source = vstep
set balance_low = -0.12
set balance_high = 0.12
set balance_steps = 30
.endc
.include ../../benches/measure/balance.inc
.control
let n2_V = v(n2)
print n2_V
.endc
.end
