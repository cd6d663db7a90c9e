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
* 20 ua lifts the 10 pf gate at 2 v/us, and sets the follower current
xpull gate ibias vin vin sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35

* source follower
* wide lvt with its well at the source, vsg 0.45 V at 20 ua at ss -20C keeps
* the gate reachable down to 0.55 V, and gm near 0.6 ms puts the gate pole near 10 mhz
xfol low in gate gate sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29 as=30.45 pd=222.9 ps=234.1

* dropout pull-down
* the detector matches the lvt diode, so it conducts only as n2 comes within a few
* tens of mv of ground at every corner, where the follower has no range left
xdets dref ibias vin vin sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdref vss vss dref dref sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdet det in dref dref sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.32
* lvt diode and mirror, so that det stays below dref at -20C and the detector keeps its vsd
xdetd det det vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 200 times the detector current, up to about 130 ua
xdown gate det low vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=20 ad=29 as=30.45 pd=222.9 ps=234.1

* series devices
* every pull-down current passes the enable and the limit devices
xens low en low2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.32
xlim low2 lim vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.32

* gate wiring to the pass array
cgw gate vss 50f

.ends gate_driver
