* kalstart gate driver

.subckt gate_driver vin vss in gate ibias en lim

* enable
xeni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenp enb en vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the gate at vin while disabled
xoff gate en vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias, 2 ua in
xbias ibias ibias vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-up
* 11 to 22 ua over the corners lifts the 10 pf gate at 1 to 2 v/us and sets the follower current
xpull gate ibias vin vin sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35

* source follower
* wide lvt with its well at the source; at 11 to 22 ua its vsg is 0.42 V at ss -20C and near
* zero at ff 85C, and gm of 0.24 to 0.37 ms puts the gate pole at 4 to 6 mhz
xfol low in gate gate sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=30.45 pd=222.9 ps=234.1

* dropout pull-down
* the detector and its reference are matched devices on one tail (1.5 to 2.7 ua), so the
* detector's share follows n2 alone; a sink of a quarter of the tail takes that share first,
* so the pull-down carries no current until n2 falls below about 115 mv at -20C (140 mv at
* 85C), under the 142 mv that n2 reaches in regulation at ss, -20C, 1.62 V and 20 ma
xdets dref ibias vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdref vss vss dref dref sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdet det in dref dref sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xnbs nbias ibias vin vin sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdsink det nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt diode and mirror, so that det stays well below dref and the detector keeps its vsd
xdetd det det vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 40 times the excess, about 30 to 60 ua with n2 at ground over the corners
xdown gate det low vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=30.45 pd=222.9 ps=234.1

* slow enable
* the series device turns on from the bias current, over about 0.1 us at fast_hot, so the
* follower's first pull on the gate as cal falls is spread; the enable comes with the fall of
* cal, two clocks before the ramp, so the gate settles at the plate hold's level first
xenq enq ibias vin vin sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenu ens enb enq vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenr ens enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcen ens vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* series devices
* every pull-down current passes the enable and the limit devices
xens low ens low2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.32
xlim low2 lim vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.32

* gate wiring to the pass array
cgw gate vss 50f

.ends gate_driver
