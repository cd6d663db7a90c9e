* kalstart bias: constant-gm master, start-up, vin monitor and current sinks

.subckt bias vin vss en bias_ok ib_amp ib_drv ib_lim ib_dac vref

* enable
xenp enb en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* beta multiplier
* lvt 10/4 mirror keeps the core alive down to vin 1.2 V at ss -20C and leaks under 2 nA at ff 85C
xmirl ngc pg vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=4
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmirr pg pg vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=4
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
* 0.5 uA units of 20/4 in weak inversion, ratio 4 and 26 kohm set 1.5 uA at tt
* the current is n ut ln 4 over r, so 0.75 of that at slow_cold and -20C and 1.36 at fast_hot and 85C
xcorel ng ng vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=3
+ ad=11.6 as=11.6 pd=81.16 ps=81.16
xcorer pgc ng core vss sky130_fd_pr__nfet_01v8 w=240 l=4 nf=12
+ ad=34.8 as=40.6 pd=243.48 ps=284.06
xrcore core vss vss sky130_fd_pr__res_high_po_0p35 l=28

* core cascodes
* both are small because ng sees every fF to vin and pg every fF to vss as supply ripple
xpcl ng vcp ngc vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xncr pg vcn pgc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* 23 pF holds ng still above 100 kHz, lvt so the channel is inverted at 0.5 V
xcapng vss ng vss vss sky130_fd_pr__nfet_01v8_lvt w=180 l=20 nf=9
+ ad=29 as=29 pd=202.9 ps=202.9

* cascode bias
* 0.3 uA copy into a long diode puts the sink drains near 0.2 V
xcnsrc vcn pg vin vin sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xcndio vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcapcn vss vcn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
* 40 nA into a 0.42/20 diode leaves the mirror 0.3 to 0.55 V of drain voltage
xcpsnk vcp ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpdio vcp vcp vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* shutdown clamps
xpgoff pg en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngoff ng enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the comparator outputs float with the tails off, so they are parked low to keep the inverters from conducting
xqoff qcmp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvoff vcmp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
* the detector reads the master's copy into 800 kohm, which resistor-holds it low while the master is off;
* on vcn it let go at a third of the current on a 100 us vin ramp and the master crept up for 30 us
* 1.68/4 lets go at a copy of 0.55 V at tt and 0.75 V at slow_cold, against 1.2 V and 0.9 V when settled
xsupu kick enb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsupd kick copy vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=4
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsuoff kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsukick pg kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vcn rises as soon as pg is pulled, so ng is charged directly; 3/0.5 brings the master within
* 2% of its value 5 us after en at the corners without carrying it far past
xngkick ng kickb vin vin sky130_fd_pr__pfet_01v8 w=3 l=0.5
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* current check
* master copy into 800 kohm crosses vref at half the nominal current
xqsrc copy pg vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=4
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xrq1 copy q1 vss sky130_fd_pr__res_high_po_0p35 l=200
xrq2 q1 q2 vss sky130_fd_pr__res_high_po_0p35 l=200
xrq3 q2 q3 vss sky130_fd_pr__res_high_po_0p35 l=200
xrq4 q3 vss vss sky130_fd_pr__res_high_po_0p35 l=200


* comparator parking during start-up
* with the master off the comparator outputs float up on pmos leakage, at vin below about 1.1 V,
* so both are held low for as long as the start-up kick runs
xqkick qcmp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvkick vcmp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.5 uA tail, the lvt pair works with its inputs at 0.6 V
xqtail qtail ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=4
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xqinp qmir copy qtail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xqinn qcmp vref qtail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xqldd qmir qmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xqlds qcmp qmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* vin divider
* 15 units of 180 kohm, under 0.8 uA at 1.98 V, tap at 6/15 rising and 6/13 once ok
xdivsw top enb vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd1 top d1 vss sky130_fd_pr__res_high_po_0p35 l=180
xrd2 d1 d2 vss sky130_fd_pr__res_high_po_0p35 l=180
xrd3 d2 d3 vss sky130_fd_pr__res_high_po_0p35 l=180
xrd4 d3 d4 vss sky130_fd_pr__res_high_po_0p35 l=180
xrd5 d4 d5 vss sky130_fd_pr__res_high_po_0p35 l=180
xrd6 d5 d6 vss sky130_fd_pr__res_high_po_0p35 l=180
xrd7 d6 d7 vss sky130_fd_pr__res_high_po_0p35 l=180
xrd8 d7 d8 vss sky130_fd_pr__res_high_po_0p35 l=180
xrd9 d8 tap vss sky130_fd_pr__res_high_po_0p35 l=180
xrd10 tap d10 vss sky130_fd_pr__res_high_po_0p35 l=180
xrd11 d10 d11 vss sky130_fd_pr__res_high_po_0p35 l=180
xrd12 d11 d12 vss sky130_fd_pr__res_high_po_0p35 l=180
xrd13 d12 d13 vss sky130_fd_pr__res_high_po_0p35 l=180
xrd14 d13 d14 vss sky130_fd_pr__res_high_po_0p35 l=180
xrd15 d14 vss vss sky130_fd_pr__res_high_po_0p35 l=180

* hysteresis
* shorts the top two units once ok, a switch near vin has full gate drive at ss -20C
xhyst top vokb d2 vin sky130_fd_pr__pfet_01v8 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* vin comparator
xvtail vtail ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=4
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
xvinp vmir tap vtail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xvinn vcmp vref vtail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xvldd vmir vmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xvlds vcmp vmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* output logic
* pfets are 0.42/0.5 because minimum-length ones leak tens of nA each at ff 85C
xkickp kickb kick vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkickn kickb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqb1p qcmpb qcmp vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqb1n qcmpb qcmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqb2p qok qcmpb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqb2n qok qcmpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb1p vokb vcmp vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb1n vokb vcmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb2p vok vokb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvb2n vok vokb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xandp1 okb en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xandp2 okb kickb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xandp3 okb qok vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xandp4 okb vok vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xandn1 okb en and1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xandn2 and1 kickb and2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xandn3 and2 qok and3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xandn4 and3 vok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* qualification timer
* bias_ok rises only after every condition has held for 1 to 3 us, so the start-up overshoot of the
* master and a chattering comparator never reach the logic; it falls at once
* 0.3 uA from the master into 0.8 pF at tt, 0.22 to 0.41 uA over the corners
xtsrc tchg pg vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* the source is switched as well as the cap cleared, because at vin near 0.5 V the lvt source beat the clear
xtsw tmr okb tchg vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtclr tmr okb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctmr tmr vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xtbp tmrb tmr vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtbn tmrb tmr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xokp bias_ok tmrb vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xokn bias_ok tmrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* current sinks
* 2, 2, 1 and 1 uA at tt, 1.47 to 2.68 uA for the first over the corners; l=4 so the port voltage moves them little
xsamp skamp ng vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=4
+ ad=11.6 as=17.4 pd=81.16 ps=121.74
xsdrv skdrv ng vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=4
+ ad=11.6 as=17.4 pd=81.16 ps=121.74
xslim sklim ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=2
+ ad=5.8 as=11.6 pd=40.58 ps=81.16
xsdac skdac ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=2
+ ad=5.8 as=11.6 pd=40.58 ps=81.16

* output cascodes
* the port sits near 0.4 V at ss -20C and 1.62 V, so the sinks get about 0.19 V and the cascodes the rest
* small lvt devices because every fF on a port draws 6 nA per volt of vin ripple at 1 MHz
xcamp ib_amp vcn skamp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcdrv ib_drv vcn skdrv vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xclim ib_lim vcn sklim vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdac ib_dac vcn skdac vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
