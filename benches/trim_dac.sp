* kalstart trim dac block bench

.param vdd=1.8
.include ../spice/trim_dac.spice

vsupply vin 0 {vdd}

* bias block sink, 1 uA nominal
ibias ibias 0 1u

* code from a swept source, bits at full swing through 1 kOhm
vcode code 0 0
bd5 d5s 0 v=v(vin)*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bd4 d4s 0 v=v(vin)*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bd3 d3s 0 v=v(vin)*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bd2 d2s 0 v=v(vin)*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bd1 d1s 0 v=v(vin)*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bd0 d0s 0 v=v(vin)*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
rd5 d5s d5 1k
rd4 d4s d4 1k
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k

* amplifier side held at 0.5 V
vtrimp trimp 0 0.5
vtrimn trimn 0 0.5

xdac vin 0 ibias d5 d4 d3 d2 d1 d0 trimp trimn trim_dac

.control
dc vcode 0 63 1
let ip = i(vtrimp)
let in = i(vtrimn)
let idiff = ip - in
let itot = ip + in
let iu_nA = ip[63] / 63 * 1e9
let dac_lsb_nA = (idiff[63] - idiff[0]) / 63 * 1e9
let dac_total_nA = mean(itot) * 1e9
let dac_total_spread_pct = (vecmax(itot) - vecmin(itot)) / mean(itot) * 100
let dac_mid_diff_nA = idiff[32] * 1e9
let lsb = dac_lsb_nA * 1e-9
let dac_dnl_lsb = 0
let k = 1
while k < 64
  let step = idiff[k] - idiff[k - 1]
  let err = abs(step / lsb - 1)
  if err > dac_dnl_lsb
    let dac_dnl_lsb = err
  end
  let k = k + 1
end
let iq = -i(vsupply)
let dac_iq_nA = vecmax(iq) * 1e9

* output compliance, full-scale code on each side, 0.3 to 0.8 V
alter vcode dc=63
dc vtrimp 0.3 0.8 0.05
let dac_comp_p_pct = (vecmax(i(vtrimp)) - vecmin(i(vtrimp))) / mean(i(vtrimp)) * 100
alter vcode dc=0
dc vtrimn 0.3 0.8 0.05
let dac_comp_n_pct = (vecmax(i(vtrimn)) - vecmin(i(vtrimn))) / mean(i(vtrimn)) * 100

* same at the dropout supply
alter vsupply dc=1.34
alter vcode dc=63
dc vtrimp 0.3 0.8 0.05
let dac_comp_p_lowvin_pct = (vecmax(i(vtrimp)) - vecmin(i(vtrimp))) / mean(i(vtrimp)) * 100
alter vcode dc=0
dc vtrimn 0.3 0.8 0.05
let dac_comp_n_lowvin_pct = (vecmax(i(vtrimn)) - vecmin(i(vtrimn))) / mean(i(vtrimn)) * 100

echo "iu_nA = $&dc1.iu_nA"
echo "dac_lsb_nA = $&dc1.dac_lsb_nA"
echo "dac_total_nA = $&dc1.dac_total_nA"
echo "dac_total_spread_pct = $&dc1.dac_total_spread_pct"
echo "dac_mid_diff_nA = $&dc1.dac_mid_diff_nA"
echo "dac_dnl_lsb = $&dc1.dac_dnl_lsb"
echo "dac_iq_nA = $&dc1.dac_iq_nA"
echo "dac_comp_p_pct = $&dc2.dac_comp_p_pct"
echo "dac_comp_n_pct = $&dc3.dac_comp_n_pct"
echo "dac_comp_p_lowvin_pct = $&dc4.dac_comp_p_lowvin_pct"
echo "dac_comp_n_lowvin_pct = $&dc5.dac_comp_n_lowvin_pct"
.endc

.end
