* kalstart current limiter with soft-start

* the loops bench breaks the sense equaliser at the cascode gate, the soft-start loop at the
* follower gate and the low-voltage sink at its gate; the level above joins each pair
.subckt current_limiter vin vss sense vout vref ibias lim ss ss_rst en cal
+ cgate cgate_casc sgate sgate_fol ramp lgate lgate_sink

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
* 0.3 pF sets the dominant pole of the equaliser loop, 75 to 80 deg at 4.4 to 8.1 MHz with 20 mA.
* At 0.1 mA the cascode runs on about 1 uA in weak inversion, and its 22 to 29 uS against about
* 0.3 pF on sense leave a pole near 13 MHz at fast_hot, so the loop crosses below it there
* (57 to 69 deg at 4.5 to 7.8 MHz over the corners).
xccc cgate vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
* 160/0.35 lvt so that sense follows vout down to about 0.63 V in an overload; the low-voltage
* sink below takes sense further down
xcasc sense_c cgate_casc sense sense sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16
+ ad=23.2 as=26.1 pd=164.64 ps=185.22

* low-voltage sink
* Below about 0.63 V of vout the cascode runs out of headroom, and the replica would see less vsd
* than the main device, which draws about 1.2 times the trip in a 5 ohm short. A regular pmos pair
* compares sense with vout down to 0 V and drives a second mirror input straight from sense. Its
* sense side is twice as wide, so it stays off while the cascode holds sense at vout.
xlvtail lvtail ibias vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xlvs lvd sense lvtail vin sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=9.16 ps=18.32
xlvo lgate vout lvtail vin sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xlvd lvd lvd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xlvm lgate lvd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds the sink off where the pair has no headroom, with vout near vin
xlvpd lgate nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlvoff lgate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* In a short the sink loop sits inside the limit loop, so it must cross well above it. Its own
* gates are the load on lgate, which therefore has no capacitor, and the sink and its copy use
* 2.5/0.5 um fingers: with 0.4 pF on lgate the sink loop crosses at 11 to 17 MHz, against the
* limit loop's 3 to 6 MHz. The copy's output joins the mirror's in rpmir.
* Seven fingers to sixty, not six: the cascaded copy reads the sink's current within 4%, while
* the trip path reads up to 15% high at 1.98 V, so ten to one gave 1.17 times the trip in a 5 ohm
* short at ff -20C. At 1.62 V the copy then reads about 1.12 times the trip path, and at slow_cold
* the limited current falls by up to a tenth as the sink takes over from the cascode.
xsnlow sense lgate_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.5 nf=60
+ ad=21.75 as=22.475 pd=184.8 ps=190.96
xsnlout lvcas lgate_sink vss vss sky130_fd_pr__nfet_01v8_lvt w=17.5 l=0.5 nf=7
+ ad=2.9 as=2.9 pd=24.64 ps=24.64
* copy cascode
* Without it the copy follows rpmir, and so vin, through its 8 uS of gds. In a short the supply's
* resistance then closes a positive loop through the limit amplifier (gate up, less current, vin
* up, more copy current, lim down) whose gain exceeds one at ss -20C once the sink's gate is
* held, and the sink loop reads as positive feedback at dc. The gate sits on a long regular
* diode at 0.86 to 0.91 V, so the copy keeps 0.25 to 0.39 V over the corners at -20 and 85 C,
* next to the sink's own vds.
xsnlcas rpmir lvbias lvcas vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6
+ ad=8.7 as=11.6 pd=61.74 ps=82.32
* 0.22 to 0.45 uA
xlvbsrc lvbias ibias vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlvbdio lvbias lvbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
* about 14 kohm, N 100 and the 10:1 mirror give a trip of 36 to 43 mA over the corners at -20 and
* 85 C, 39 mA at tt; a 5 ohm short draws 0.86 to 1.00 times the trip on nominal devices
xrlimtop rlim rtap vss sky130_fd_pr__res_high_po_0p35 l=4.87
xrlimbot rtap vss vss sky130_fd_pr__res_high_po_0p35 l=7.68

* limit amplifier
* 0.25 uA tail (0.13 to 0.35 uA over the corners), 50 kohm and 3.6 pF put the zero near 0.9 MHz
* with the 10 pF gate; the tail keeps the mirror pole and the pole of lim well above the 3 to
* 6 MHz crossover, for 58 to 63 deg at 15 ohm and 53 to 59 deg in a 5 ohm short
xltail ltail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlinr lmir vref ltail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xlinl lim rlim ltail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1/1 um loads: small, so the mirror pole stays above the limit loop's crossover, yet four times
* the area of the 0.42/0.5 um loads they replace, whose threshold mismatch (about 60 mV in one
* mismatch sample) ran the pair 89/11 in the limit, raised the trip 12% and the crossover to
* 7.5 MHz (34.7 deg at fast_hot and -20 C); loads of 2/2 um cut the nominal margin there to 47.6 deg
xlldd lmir lmir vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xllds lim lmir vin vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlres lim lzero vss sky130_fd_pr__res_high_po_0p35 l=50
xlcap1 lzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xlcap2 lzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xlon lim en vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lim is also held at vin while ss_rst is high, so after a power-up with en high the ramp does not
* start with lim still rising on the tail current into 3.6 pF (about 30 us) and the driver starved
xlrst lim ss_rstb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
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
* twenty repeated diode units, so each carries its own mismatch
xspdio1 spstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspdio2 spstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspdio3 spstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspdio4 spstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspdio5 spstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspdio6 spstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspdio7 spstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspdio8 spstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspdio9 spstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspdio10 spstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspdio11 spstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspdio12 spstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspdio13 spstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspdio14 spstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspdio15 spstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspdio16 spstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspdio17 spstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspdio18 spstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspdio19 spstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspdio20 spstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspcas1 spmir spmir spstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspcas2 spmir spmir spstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspcas3 spmir spmir spstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspcas4 spmir spmir spstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspcas5 spmir spmir spstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspcas6 spmir spmir spstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspcas7 spmir spmir spstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspcas8 spmir spmir spstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspcas9 spmir spmir spstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspcas10 spmir spmir spstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspcas11 spmir spmir spstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspcas12 spmir spmir spstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspcas13 spmir spmir spstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspcas14 spmir spmir spstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspcas15 spmir spmir spstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspcas16 spmir spmir spstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspcas17 spmir spmir spstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspcas18 spmir spmir spstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspcas19 spmir spmir spstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspcas20 spmir spmir spstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspout ssstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspout2 sfeed spmir ssstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ramp feedforward
* While the ramp runs, c_m carries 10 pF times the output's slope, twice that of ss, into n1.
* Three copies of the 50 nA ramp current, 2 c_m / c_ss of it at every corner, leave through
* the ramp port and the amplifier takes them out of n1, so the integrator does not wind up
* during the ramp. A pair of ss against vref steers them as the amplifier's own inputs share
* their tail, so they fade as ss passes vref and are gone once it is past.
xrfs1 rfstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrfs2 rfstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrfs3 rfstack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrfc1 rfout spmir rfstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrfc2 rfout spmir rfstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrfc3 rfout spmir rfstack vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cut with the ramp while ss_rst is high
xrfsw rftail ss_rst rfout vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfss ramp ss rftail rftail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrfref vss vref rftail rftail sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* soft-start capacitor
* Native 3.3 V nmos gates to vss, inverted from ss at 0 V, so the ramp no longer follows the supply.
* A unit holds 0.141 to 0.154 pF at 0 V, 0.158 to 0.164 pF at 0.2 V and 0.167 to 0.171 pF at 0.6 V
* over the corners. The varactor and a pmos in accumulation with its well at vss fall to a fifth or
* less of their 0.6 V value near 0 V, and a mim capacitor moves 11.5% over the corners on top of
* the resistor's spread. The model bins the whole width, so the units are 100 um wide.
* About 6 pF with the amplifier's soft-start gates; 50 nA gives 7.9 to 8.5 mV/us at slow_cold and
* 9.1 to 9.4 mV/us at fast_hot, so the output ramps at 16 to 19 mA into 1 uF
xcss1 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss2 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss3 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss4 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss5 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss6 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss7 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss8 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss9 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss10 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss11 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss12 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss13 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss14 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss15 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss16 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss17 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss18 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss19 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss20 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss21 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss22 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss23 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss24 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss25 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss26 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss27 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss28 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss29 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss30 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss31 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss32 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss33 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss34 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xcss35 vss ss vss vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74

* start from the output
* While ss_rst is high, ss sits on a tap of its own at half of vout, so the ramp starts
* from the present output and a start into a charged output adds no charge. The tap is
* kept apart from fb, which the amplifier's gate charge kicks as cal falls. ss_rst stays
* high while en is low.
xhinvp ss_rstb ss_rst vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhinvn ss_rstb ss_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2 x 200 kohm draw 2.5 to 3.6 uA from vout, only while ss_rst is high
xrtt vout stap vss sky130_fd_pr__res_high_po_0p35 l=198
xrtb stap sbot vss sky130_fd_pr__res_high_po_0p35 l=198
xtsw sbot ss_rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdn ss ss_rst stap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdp ss ss_rstb stap vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* catch-up of a charged output
* Between the fall of cal and the fall of ss_rst, 2.4 uA flows into the tap's 100 kohm when the
* output is charged, so ss rises about 0.1 V above vref and the loop holds vref from the first
* clock of the ramp. A pair of ss against vref on 150 nA decides: its vref side's current is
* set against 50 nA, so the current flows only while ss is within about 40 mV of vref or above
* it. A pair steering the 2.4 uA itself still sent 15% of it to the tap with ss 0.11 V below
* vref, on the ramp, and the output's target jumped. Both paths pass two series switches gated by
* cal and ss_rstb, so they conduct only with cal low and ss_rst high.
* detector: three 50 nA units into the pair, one against its vref side's mirror
xdts dtsrc spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=6 l=8 nf=3 ad=0.87 as=1.16 pd=7.74 ps=9.16
xdtwc dtmid cal dtsrc vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdtwr dtail ss_rstb dtmid vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdpa da vref dtail dtail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xdpb vss ss dtail dtail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xdmd da da vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmo dout da vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdup dout spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2.4 uA, switched by the release and by the detector
xcus custack spmir vin vin sky130_fd_pr__pfet_01v8_lvt w=96 l=8 nf=12 ad=13.92 as=15.08 pd=102.96 ps=111.54
xcuc cuout spmir custack vin sky130_fd_pr__pfet_01v8_lvt w=96 l=8 nf=12 ad=13.92 as=15.08 pd=102.96 ps=111.54
xcuswc cusw cal cuout vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcuswr cumid ss_rstb cusw vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcudw stap dout cumid vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the ramp current is cut while held, so it leaves no drop across the tap
xrampsw ss ss_rst sfeed vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends current_limiter
