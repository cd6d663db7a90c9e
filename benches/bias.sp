* kalstart bias block bench

.include ../spice/bias.spice


* reference from the bench, 0.6 V through 10 kohm
vref refsrc 0 0.6
rref refsrc vref 10k

* wake-up at the corner supply, en rises at 2 us
vin1 vin1 0 {vdd}
ven1 ensrc1 0 pwl(0 0 2u 0 2.002u {vdd})
ren1 ensrc1 en1 1k
vgnd1 vss1 0 0
xbias1 vin1 vss1 en1 ok1 amp1 drv1 lim1 dac1 vref bias
xbuf1 ok1 0 0 vin1 vin1 okb1 sky130_fd_sc_hd__buf_2

* consumers, diode-connected pfets at vin
vamp1 amp1d amp1 0
xamp1 amp1d amp1d vin1 vin1 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv1 drv1 drv1 vin1 vin1 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlim1 lim1 lim1 vin1 vin1 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac1 dac1 dac1 vin1 vin1 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slow vin ramp with en high, 1.1 V to 1.75 V and back
vin2 vin2 0 pwl(0 1.1 10u 1.1 210u 1.75 230u 1.75 430u 1.1)
ren2 vin2 en2 1k
xbias2 vin2 0 en2 ok2 amp2 drv2 lim2 dac2 vref bias
xbuf2 ok2 0 0 vin2 vin2 okb2 sky130_fd_sc_hd__buf_2
xamp2 amp2 amp2 vin2 vin2 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv2 drv2 drv2 vin2 vin2 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlim2 lim2 lim2 vin2 vin2 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac2 dac2 dac2 vin2 vin2 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-up with en high, vin from 0 in 10 us and in 100 us
vin3 vin3 0 pwl(0 0 10u {vdd})
ren3 vin3 en3 1k
xbias3 vin3 0 en3 ok3 amp3 drv3 lim3 dac3 vref bias
xbuf3 ok3 0 0 vin3 vin3 okb3 sky130_fd_sc_hd__buf_2
xamp3 amp3 amp3 vin3 vin3 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv3 drv3 drv3 vin3 vin3 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlim3 lim3 lim3 vin3 vin3 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac3 dac3 dac3 vin3 vin3 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

vin4 vin4 0 pwl(0 0 100u {vdd})
ren4 vin4 en4 1k
xbias4 vin4 0 en4 ok4 amp4 drv4 lim4 dac4 vref bias
xbuf4 ok4 0 0 vin4 vin4 okb4 sky130_fd_sc_hd__buf_2
xamp4 amp4 amp4 vin4 vin4 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv4 drv4 drv4 vin4 vin4 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlim4 lim4 lim4 vin4 vin4 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac4 dac4 dac4 vin4 vin4 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* crossing detectors, each output minus half its supply
eenx1 enx1 0 vol='v(en1)-0.5*v(vin1)'
eokx1 okx1 0 vol='v(ok1)-0.5*v(vin1)'
eokx2 okx2 0 vol='v(ok2)-0.5*v(vin2)'

* a 20 ns step resolves glitches on the logic's input
.tran 20n 440u 0 20n

.control
run
meas tran ishdn avg i(vgnd1) from=1u to=1.9u
meas tran t_ok trig v(enx1) val=0 rise=1 targ v(okx1) val=0 rise=1
meas tran iamp avg i(vamp1) from=30u to=40u
meas tran t_rise when v(okx2)=0 rise=1
meas tran t_fall when v(okx2)=0 fall=1
meas tran vin_ok_rise_V find v(vin2) at=t_rise
meas tran vin_ok_fall_V find v(vin2) at=t_fall

* bias_ok as the logic sees it, high above half of its own supply
* below 0.8 V the cells at slow_cold are sub-threshold and every node, the logic's own included, follows the
* ramp through its capacitances, so a level there means nothing to the logic
let high1 = (v(okb1) gt 0.5*v(vin1)) and (v(vin1) gt 0.8)
let high3 = (v(okb3) gt 0.5*v(vin3)) and (v(vin3) gt 0.8)
let high4 = (v(okb4) gt 0.5*v(vin4)) and (v(vin4) gt 0.8)
let edge_level = high1
.endc
.include measure/edges.inc
.control
let ok_enable_edges = edge_count
let edge_level = high3
.endc
.include measure/edges.inc
.control
let edges3 = edge_count
let edge_level = high4
.endc
.include measure/edges.inc
.control
let ok_ramp_edges = max(edges3, edge_count)

* lowest vin at which bias_ok is ever high on the ramps
let vin_ok_10us_V = vecmin(v(vin3) * high3 + 10 * (1 - high3))
let vin_ok_100us_V = vecmin(v(vin4) * high4 + 10 * (1 - high4))
let ishdn_nA = ishdn*1e9
let t_bias_ok_us = t_ok*1e6
let ibias_uA = iamp*1e6
echo "ibias_uA = $&ibias_uA"
echo "t_bias_ok_us = $&t_bias_ok_us"
echo "vin_ok_rise_V = $&vin_ok_rise_V"
echo "vin_ok_fall_V = $&vin_ok_fall_V"
echo "ishdn_nA = $&ishdn_nA"
echo "ok_enable_edges = $&ok_enable_edges"
echo "ok_ramp_edges = $&ok_ramp_edges"
echo "vin_ok_10us_V = $&vin_ok_10us_V"
echo "vin_ok_100us_V = $&vin_ok_100us_V"
.endc
.end
