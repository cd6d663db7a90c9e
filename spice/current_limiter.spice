* kalstart current limiter with soft-start

.subckt current_limiter vin vss sense vout vref ibias lim ss ss_rst en
xcore vin vss sense vout vref ibias lim ss ss_rst en cgate cgate sgate sgate limiter_loops
.ends current_limiter

* the loops bench breaks the sense equaliser at the cascode gate and the soft-start loop at the follower gate
.subckt limiter_loops vin vss sense vout vref ibias lim ss ss_rst en
+ cgate cgate_casc sgate sgate_fol

* enable
xenp enb en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias
* 1 uA from the bias block, 1 uA into the nmos bias
xbdio ibias ibias vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnsrc nbias ibias vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xbndio nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* parked with en low, because the lvt mirrors leak into nbias at ff 85C and the tails then carried 8 nA
xnboff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense cascode
* holds sense at vout so the replica sees the main vsd, in dropout too
* symmetrical ota so cgate can swing near vss for the cascode's vsg at 0.4 mA
xctail ctail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xcinv outa vout ctail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
xcins outb sense ctail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
xcdioa outa outa vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xcdiob outb outb vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xcupa cgate outa vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xcupb cdown outb vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xcdnd cdown cdown vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcdno cgate cdown vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.2 pF sets the dominant pole of the equaliser loop, 69 to 76 deg at 6 to 11 MHz with 20 mA
xccc cgate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 160/0.35 lvt so that sense follows vout down to about 0.63 V in an overload; below that the replica
* sees less vsd than the main device and a 5 ohm short draws about 1.2 times the trip
xcasc sense_c cgate_casc sense sense sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16
+ ad=23.2 as=26.1 pd=164.64 ps=185.22

* sense mirror
* wide diode keeps sense_c near 0.56 V at the trip, so the cascode keeps its headroom
xsndio sense_c sense_c vss vss sky130_fd_pr__nfet_01v8_lvt w=300 l=1 nf=60
+ ad=43.5 as=44.95 pd=317.4 ps=327.98
xsnout rpmir sense_c vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=6
+ ad=4.35 as=5.8 pd=31.74 ps=42.32
xrpdio rpmir rpmir vin vin sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
xrpout rlim rpmir vin vin sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16

* limit resistor
* 16 kohm, N 100 and the 10:1 mirror give a static trip of 32 to 40 mA over the corners, 35 mA at tt
* it sits below 40 mA because a short draws 1.17 to 1.22 times the trip and must stay under 50 mA
xrlimtop rlim rtap vss sky130_fd_pr__res_high_po_0p35 l=5.6
xrlimbot rtap vss vss sky130_fd_pr__res_high_po_0p35 l=8.83

* limit amplifier
* 0.125 uA tail, 100 kohm and 1.8 pF put the zero near 0.9 MHz for about 55 deg with the 10 pF gate
xltail ltail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xlinr lmir vref ltail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xlinl lim rlim ltail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* small loads keep the mirror pole near 20 MHz
xlldd lmir lmir vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xllds lim lmir vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlres lim lzero vss sky130_fd_pr__res_high_po_0p35 l=100
xlcap lzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xlon lim en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* overload catch
* the tap sits at 0.36 V at trip, so this stays off in the loop but pulls lim down within 0.5 us in a hard short
xlcatch lim rtap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* soft-start current
* vref across 600 kohm of the same resistor as rlim, 1 uA
xstail stail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinr smir vref stail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinl sgate sres stail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xsldd smir smir vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xslds sgate smir vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5 pF keeps the step response free of ringing
xcsc sgate vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* the follower is parked off with en low, because vref stays up in shutdown
xsgoff sgate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xsfol spmir sgate_fol sres vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xrss sres vss vss sky130_fd_pr__res_high_po_0p35 l=594
* 20:1 down to 50 nA, stacked pairs so the ratio holds with the vsd of the ss ramp
xspdio spstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
+ m=20
xspdio2 spmir spmir spstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
+ m=20
xspout ssstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xspout2 ss spmir ssstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* soft-start capacitor
* 5 pF, 50 nA gives 10 mV/us
xcss ss vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xssrst ss ss_rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xssoff ss enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends limiter_loops
