* kalstart current limiter bench

.include ../spice/pass_device.spice
.include ../spice/current_limiter.spice
.include ../spice/divider.spice

* supply, reference and bias
vin vin 0 {vdd}
vref refsrc 0 0.6
rref refsrc vref 10k
ibias ibias 0 1u

* enable at 2 us, ss_rst high until 2.5 us as the logic holds it, cal held low
* The stand-in amplifier holds VOUT at 1.2 V from the start, so ss starts on its tap at 0.6 V.
ven ensrc 0 pwl(0 0 2u 0 2.002u {vdd})
ren ensrc en 1k
vrst rstsrc 0 pwl(0 {vdd} 2.5u {vdd} 2.502u 0)
rrst rstsrc ss_rst 1k

xpass vin gate vout sense pass_device
xlimit vin 0 sense vout vref ibias lim ss ss_rst en calx cg cg sg sg ramp lg lg current_limiter
* the ramp feedforward's current, which the amplifier takes out of n1, ends in a source here
vramp ramp 0 0
xdiv vout fb 0 divider
rcal calx 0 1k
css ss 0 50f

* gate driver stand-in
* 20 uA pull-up from a kit mirror
ipu pubias 0 20u
xpudio pubias pubias vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpu gate pubias vin vin sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* source follower and the driver's lim device
xfollow drain follow gate vin sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlimdev drain lim 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* error amplifier stand-in, ideal pi on vout at 1.2 V
gerr 0 integ vout setpoint 1m
vset setpoint 0 1.2
rprop integ integc 20k
cint integc 0 400p
rleak integ 0 1g
* the follower gate may go below vss so the stand-in reaches the gate levels of the ss corner
bfollow follow 0 v = max(-0.6, min({vdd}, v(integ) + 0.3))

* output
cout vout 0 1u
rmin vout 0 12k
vload vout loadin 0
iload loadin 0 pwl(0 0 150u 0 350u 60m)

.tran 20n 360u

.control
run
* the slope just above the tap, where the MOS capacitor is inverted at every corner
meas tran t_ss1 when v(ss)=0.62 rise=1
meas tran t_ss5 when v(ss)=0.72 rise=1
let ss_slope_mV_per_us = 100/((t_ss5 - t_ss1)*1e6)
meas tran vstart find v(vout) at=149u
let vtrip = 0.99*vstart
meas tran t_trip when v(vout)=$&vtrip fall=1 from=150u
meas tran itrip find i(vload) at=$&t_trip
let trip_mA = itrip*1000
echo "trip_mA = $&trip_mA"
echo "ss_slope_mV_per_us = $&ss_slope_mV_per_us"
.endc
.end
