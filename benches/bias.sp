* kalstart bias block bench

.param vdd=1.8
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

* crossing detectors, each output minus half its supply
eenx1 enx1 0 vol='v(en1)-0.5*v(vin1)'
eokx1 okx1 0 vol='v(ok1)-0.5*v(vin1)'
eokx2 okx2 0 vol='v(ok2)-0.5*v(vin2)'

.tran 20n 440u

.control
run
meas tran ishdn avg i(vgnd1) from=1u to=1.9u
meas tran t_ok trig v(enx1) val=0 rise=1 targ v(okx1) val=0 rise=1
meas tran iamp avg i(vamp1) from=30u to=40u
meas tran t_rise when v(okx2)=0 rise=1
meas tran t_fall when v(okx2)=0 fall=1
meas tran vin_ok_rise_V find v(vin2) at=t_rise
meas tran vin_ok_fall_V find v(vin2) at=t_fall
let ishdn_nA = ishdn*1e9
let t_bias_ok_us = t_ok*1e6
let ibias_uA = iamp*1e6
echo "ibias_uA = $&ibias_uA"
echo "t_bias_ok_us = $&t_bias_ok_us"
echo "vin_ok_rise_V = $&vin_ok_rise_V"
echo "vin_ok_fall_V = $&vin_ok_fall_V"
echo "ishdn_nA = $&ishdn_nA"
.endc
.end
