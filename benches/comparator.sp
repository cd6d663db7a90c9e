* kalstart calibration comparator block bench

.param vlow=1.34
.include ../spice/cal_comparator.spice

.option method=gear

vsupply vin 0 {vdd}
vlowsupply vinl 0 {vlow}

* strobes every 1 us, clock left low from 4.5 us
vstrobe strobe 0 pwl(0 0 1u 0 1.0001u {vdd} 1.5u {vdd} 1.5001u 0 2u 0 2.0001u {vdd} 2.5u {vdd} 2.5001u 0
+ 3u 0 3.0001u {vdd} 3.5u {vdd} 3.5001u 0 4u 0 4.0001u {vdd} 4.5u {vdd} 4.5001u 0)
xclkbuf strobe 0 0 vin vin clk sky130_fd_sc_hd__buf_2
vstrobel strobel 0 pwl(0 0 1u 0 1.0001u {vlow} 1.5u {vlow} 1.5001u 0 2u 0 2.0001u {vlow} 2.5u {vlow} 2.5001u 0
+ 3u 0 3.0001u {vlow} 3.5u {vlow} 3.5001u 0 4u 0 4.0001u {vlow} 4.5u {vlow} 4.5001u 0)
xclkbufl strobel 0 0 vinl vinl clkl sky130_fd_sc_hd__buf_2

* reference through the bench's 10 kOhm, 2 pF on chip, one network per comparator
* strobes 1 and 3 are forced to 1 and 0 by moving the reference 20 mV, which
* is back 800 ns before the next strobe because of the 120 ns filter on inn
vref refs 0 pwl(0 0.6 0.6u 0.6 0.7u 0.58 1.1u 0.58 1.2u 0.6 2.6u 0.6 2.7u 0.62 3.1u 0.62 3.2u 0.6)
rrefp refs innp 10k
crefp innp 0 2p
rrefn refs innn 10k
crefn innn 0 2p
rreflp refs innlp 10k
creflp innlp 0 2p
rrefln refs innln 10k
crefln innln 0 2p

* second-stage output, 5 MOhm and 0.5 pF, 1 mV above and below the reference
vpos pos 0 0.601
rpos pos inpp 5meg
cpos inpp 0 0.5p
vneg neg 0 0.599
rneg neg inpn 5meg
cneg inpn 0 0.5p

* comparators at the corner supply
vsensep vin vinp 0
xcmpp vinp 0 inpp innp clk qp cal_comparator
xbufp qp 0 0 vin vin qbp sky130_fd_sc_hd__buf_2
vsensen vin vinn 0
xcmpn vinn 0 inpn innn clk qn cal_comparator
xbufn qn 0 0 vin vin qbn sky130_fd_sc_hd__buf_2

* comparators at the dropout supply
vposl posl 0 0.601
rposl posl inplp 5meg
cposl inplp 0 0.5p
vnegl negl 0 0.599
rnegl negl inpln 5meg
cnegl inpln 0 0.5p
xcmplp vinl 0 inplp innlp clkl qlp cal_comparator
xbuflp qlp 0 0 vinl vinl qblp sky130_fd_sc_hd__buf_2
xcmpln vinl 0 inpln innln clkl qln cal_comparator
xbufln qln 0 0 vinl vinl qbln sky130_fd_sc_hd__buf_2

.tran 0.1n 6u

.control
run
meas tran vhalf find v(vin) at=0.5u
meas tran vlhalf find v(vinl) at=0.5u
let half = vhalf / 2
let halfl = vlhalf / 2

* q just before each strobe ends and at the end of the following reset
meas tran qp2 find v(qp) at=2.45u
meas tran qp2h find v(qp) at=2.99u
meas tran qp4 find v(qp) at=4.45u
meas tran qp4h find v(qp) at=5.99u
meas tran qn2 find v(qn) at=2.45u
meas tran qn2h find v(qn) at=2.99u
meas tran qn4 find v(qn) at=4.45u
meas tran qn4h find v(qn) at=5.99u
meas tran qlp2 find v(qlp) at=2.45u
meas tran qlp4 find v(qlp) at=4.45u
meas tran qln2 find v(qln) at=2.45u
meas tran qln4 find v(qln) at=4.45u

* q changes at strobe 4 (+1 mV) and strobe 2 (-1 mV)
meas tran tdp trig v(clk) val=$&half td=3.9u rise=1 targ v(qp) val=$&half td=3.9u rise=1
meas tran tdn trig v(clk) val=$&half td=1.9u rise=1 targ v(qn) val=$&half td=1.9u fall=1
meas tran tdlp trig v(clkl) val=$&halfl td=3.9u rise=1 targ v(qlp) val=$&halfl td=3.9u rise=1
meas tran tdln trig v(clkl) val=$&halfl td=1.9u rise=1 targ v(qln) val=$&halfl td=1.9u fall=1

meas tran ip_idle avg i(vsensep) from=5u to=6u
meas tran in_idle avg i(vsensen) from=5u to=6u

let cmp_pos_ok = (qp2 gt half) and (qp2h gt half) and (qp4 gt half) and (qp4h gt half)
let cmp_neg_ok = (qn2 lt half) and (qn2h lt half) and (qn4 lt half) and (qn4h lt half)
let cmp_lowvin_ok = (qlp2 gt halfl) and (qlp4 gt halfl) and (qln2 lt halfl) and (qln4 lt halfl)
let cmp_delay_ns = ((tdp gt tdn) * tdp + (tdp le tdn) * tdn) * 1e9
let cmp_lowvin_delay_ns = ((tdlp gt tdln) * tdlp + (tdlp le tdln) * tdln) * 1e9
let cmp_idle_nA = (ip_idle + in_idle) / 2 * 1e9
echo "cmp_delay_ns = $&cmp_delay_ns"
echo "cmp_pos_ok = $&cmp_pos_ok"
echo "cmp_neg_ok = $&cmp_neg_ok"
echo "cmp_idle_nA = $&cmp_idle_nA"
echo "cmp_lowvin_ok = $&cmp_lowvin_ok"
echo "cmp_lowvin_delay_ns = $&cmp_lowvin_delay_ns"
.endc

.end
