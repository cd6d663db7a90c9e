* kalstart calibration comparator

.subckt cal_comparator vin vss inp inn clk q

* clock inverter
xclkbn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclkbp clkb clk vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference side filter
* the kick at turn-on is common to both gates only if both see about the
* same capacitance, so inn is given 0.6 pF behind 200 kOhm to match the
* 0.5 pF or more of the second-stage output on inp
xrinn inn inng vss sky130_fd_pr__res_high_po_0p35 l=190
xcinn inng vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* tail
* weak on purpose: a small source step at turn-on keeps the kick into inp low
xtail tail clkb vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair
* 4 um2 each, 7 mV offset sigma
xinp dp inp tail vin sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn dn inng tail vin sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch
* l=0.3 keeps the latch share of the offset below the pair
xlp outp outn dp vin sky130_fd_pr__pfet_01v8 w=2 l=0.3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xln outn outp dn vin sky130_fd_pr__pfet_01v8 w=2 l=0.3
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnp outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnn outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
xrdp dp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdn dn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrop outp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xron outn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters
* the latch nodes see only these two equal inputs, because the gate charge
* of an sr latch input depends on the stored state and gave the comparator
* hysteresis
xsbn setb outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbp setb outn vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrbn rstb outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbp rstb outp vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* decision detect
xvn1 valid setb v1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvn2 v1 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvp1 valid setb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvp2 valid rstb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwn nval valid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwp nval valid vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* kickback dummies
* copies of the input pair whose channel is present only while no decision
* is held, so the gate charge on inp stays the same through the cycle and
* nothing is left on the 5 MOhm node for the next strobe
xdp nval inp nval vin sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn nval inng nval vin sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* nand sr latch
* pfets here and in the detect gate are 0.42/0.5, because at minimum length the off ones leaked 37 nA each
* at ff 85C in shutdown; the latch only has to settle within the strobe
xs1 q setb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 s1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 q setb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4 q qb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1 qb rstb r1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2 r1 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3 qb rstb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4 qb q vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cal_comparator
