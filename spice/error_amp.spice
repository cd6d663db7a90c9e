* kalstart error amplifier, two stages with three feedforward paths

.subckt error_amp vin vss ref ss fb vout out ibias trimp trimn cal ramp lim en

* calibration control
xcali calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcalp calb cal vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fb gate switches
* the series switch cuts the divider tap in calibration, the shunt ties the gate to ref
xs1n fb calb fbg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p fb cal fbg vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n ref cal fbg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p ref calb fbg vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* soft-start input
* the soft-start devices are cut at their drains in calibration, so the search compares
* against ref alone and their gates stay on ss without kicking it on release
xs3a ssa calb trimn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3b ssb calb f3b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3c ssc calb n3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias mirrors, 2 ua in at tt (1.5 to 2.7 ua over the corners)
xbias ibias ibias vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 8 ua stage one tail
xtail1 tail1 ibias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.32
* 16 ua ff3 tail
xtail3 tail3 ibias vin vin sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
* 4 ua ff1 and ff2 tail
xtailf tailf ibias vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 ua into the nmos bias diode, through 100 kohm of the bias core's resistor kind, so that the
* n1 cascode line ncas sits i r above nbias: 0.17 V at slow_cold, 0.21 V at tt, 0.26 V at
* fast_hot (n ut ln 4 times a resistor ratio, proportional to absolute temperature)
xnbs ncas ibias vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcas ncas nbias vss sky130_fd_pr__res_high_po w=0.35 l=108
xnbd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a long source into a wide diode for the stage two sink, which must stay saturated with n2
* near 0.14 V and must not follow vin
xnss nsink ibias vin vin sky130_fd_pr__pfet_01v8 w=8 l=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.32
xnsd nsink nsink vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48

* stage one input pair
* 2.4 to 4.6 ua a side over the corners, gm1 43 to 58 us, wells at the common source;
* 80 um2 a device keeps the raw offset well inside the trim range
xinfb trimp fbg tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35
xinref trimn ref tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35
xinss ssa ss tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35

* stage one loads and the n1 mirrors
* every nmos below is made of one 2/10 um lvt unit, nine units for each load diode, one for each
* n1 mirror and eight for each boost, so the ratio holds by construction and the units can
* share one common-centroid array; the trim currents enter at the diodes
xloada trimp trimp vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=10 nf=9 ad=2.61 as=2.9 pd=23.22 ps=25.8
xloadb trimn trimn vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=10 nf=9 ad=2.61 as=2.9 pd=23.22 ps=25.8

* integrator node n1
* the load currents reach n1 divided by 9, so the c_m integrator stays below the ff3 path
* at the light-load crossover
xn1a nca trimp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1b ncb trimn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the pmos side of the n1 mirror: w/l 4 in eight fingers of 4/8 um, so its vsg with the whole
* load current in calibration (4.7 uA at fast_hot) leaves pb at 0.39 V (slow_cold) to 0.49 V
* (fast_hot) with vin at 1.62 V, above the cascode's source; with w/l 1 pb fell to 0.29 V there
* and the cascode below it left saturation. Fingers of 8 um (another model bin) and lvt devices
* gave 3.5 to 6 times the output conductance and 4.5 to 8.5 mV/V of line regulation at fast_hot.
xn1d pb pb vin vin sky130_fd_pr__pfet_01v8 w=32 l=8 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xn1o n1o pb vin vin sky130_fd_pr__pfet_01v8 w=32 l=8 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* n1 cascodes
* Both sinks of the n1 mirror, with their boosts, sit below one cascode each, gates on ncas
* (0.88 to 0.92 V over the corners), so both drains sit at 0.25 to 0.37 V in calibration and
* 0.33 to 0.47 V in regulation and follow neither vin nor n1. Without cascodes the sink under pb
* saw pb and the other saw n1, so the balance moved with vin: the dc search's code at fast_hot
* went from 23 at 1.62 V to 28 at 1.98 V. Cascodes on the nmos bias line held the drains at only
* 0.14 V in calibration, at the edge of the sinks' triode region, and the code still moved 2.4
* codes over that range; with ncas and the wider pmos side it moves 0.4 codes.
xcna n1a ncas nca vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnb pb ncas ncb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrator hold in a current limit
* Once the limiter pulls lim below 0.9 to 1.5 V (the threshold of the lvt pull-up over the
* corners), both n1 currents are cut, so n1 rides on c_m with vout instead of winding down while
* the limiter holds the gate; after an overload it comes back with vout to where it was before.
* A nor gate of lim and cal holds n1 only outside calibration, because lim rises slowly after a
* power-up with en high and the search needs n1.
xlhp limp lim vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlhc limb cal limp vin sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlhn limb lim vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlhk limb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlop limok limb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlon limok limb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhna n1 limok n1a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhno n1 limb n1o vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp feedforward into n1
* the limiter's ramp current, as much as c_m carries in during the soft-start ramp, is taken
* out of n1 by one more unit; with no ramp current its gate is at ground
xrfd ramp ramp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrfm n1 ramp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* calibration boost of n1
* eight more units in calibration give n1 the whole load current, so it settles within one
* trial of the search
xboa nca gboa vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=10 nf=8 ad=2.32 as=2.61 pd=20.64 ps=23.22
xbob ncb gbob vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=10 nf=8 ad=2.32 as=2.61 pd=20.64 ps=23.22
xgan trimp cal gboa vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.32
xgap trimp calb gboa vin sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.32
xgaz gboa calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgbn trimn cal gbob vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.32
xgbp trimn calb gbob vin sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=12.32
xgbz gbob calb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* miller capacitor c_m from vout, eight units of 25 um for 10 pf
* its plate is opened from n1 in calibration and held near the light-load gate, below
xcm1 vout cmn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcm2 vout cmn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcm3 vout cmn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcm4 vout cmn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcm5 vout cmn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcm6 vout cmn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcm7 vout cmn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcm8 vout cmn sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* plate hold
* In calibration the opened plate of c_m (cmn) is held where stage two balances n2 with the pass
* device just on, so that on release the driver meets a gate near the light-load one and the ramp
* starts at once. A half-size replica of stage two with its sink and r2 (n2h) drives a copy of the
* follower (one 10 um finger on a twentieth of the pull-up), whose source gh drives a copy of the
* pass device (four fingers). The copy's current, mirrored sixteen times over, lifts the plate
* against a 2 ua sink, so it settles where the copy carries 0.125 ua, the density of 0.05 mA of
* load, half the least load, with its drain near 0.5 V; wired as a diode at 0.4 V of vsd, the copy
* read the gate 39 mV lower at fast_hot and 1.98 V. Held at the density of 0.2 mA, a warm re-
* enable at fast_hot pushed vout 4 mV up and its settling read 0.48 mV. The level so follows vin,
* the sink, r2, stage two, the follower and the pass device, each through its copy. A plate held
* at a diode's vsg below vin instead left n1 at 1.04 V on a power-up released at vin 1.58 V
* (fast_hot), where stage two gave 6 ua against its 9.6 ua sink and the supply drew 430 ma; held
* where a copy of stage two carries a fixed share of the sink, n1 started 60 to 80 mV of vout high
* at slow_cold. c_m is the loop's one slow pole. The loop drives the plate with no switch between,
* since a switch left the hold node at vin outside calibration and its leakage into n1 took the
* line regulation at fast_hot from 1.4 to 3.9 mV/V. Everything here is cut outside calibration,
* where n2h rests at vin and the copies carry nothing.
* replica of stage two at half its current: half the width, twice the degeneration
xhm2 p2h cmn s2h vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhrs s2h s2hb vss sky130_fd_pr__res_high_po w=0.35 l=160
* cut outside calibration and with en low, since cal is high in shutdown and the plate then
* floats (12.9 ua at fast_hot with the cal switch alone)
xhoff s2hb cal s2hc vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9
xhen s2hc en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhm3 p2h p2h vin vin sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64
xhm4 n2h p2h vin vin sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64
* half the sink in the same 9 um fingers, and twice r2
xhm5 n2h nsink hs5 vss sky130_fd_pr__nfet_01v8 w=36 l=4 nf=4 ad=5.22 as=6.96 pd=38.32 ps=51.48
xhs5 hs5 cal vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhr2 vin n2h vss sky130_fd_pr__res_high_po w=0.35 l=862
* follower copy on 1 ua, 0.1 ua/um as the follower's own 11 to 22 ua in 200 um
xhpu hpu ibias vin vin sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpus gh calb hpu vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhfol vss n2h gh gh sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pass copy, four 4 um fingers
xhpc hd gh vin vin sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
* its current twice, then eight times, into the plate
xhdd hd hd hds vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhdm he hd hds vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gh is pulled to vin outside calibration. In shutdown cal is high and gh floats, so the
* mirror's common source is cut with en (4.7 ua at fast_hot without it). A cut on the nmos
* bias line limited the mirror to a few ua, and with n2h at ground the plate stayed there.
xhgu gh cal vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the output mirror is held off outside calibration, since it then hangs on n1
xheu he cal vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhds hds en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhpd he he vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhpm cmn he vin vin sky130_fd_pr__pfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* 2 ua sink from the nmos bias line, in calibration only
xphs cmn nbias phe vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphe phe cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsmn cmn calb n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmp cmn cal n1 vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage two
* degenerated by 75 kohm; lvt devices leave it 8 to 13 ua of range at vin 1.62 to 1.98 V,
* and the degeneration keeps the integrator's zero low enough for the light-load margin
xm2 p2 n1 s2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs s2 s2b vss sky130_fd_pr__res_high_po w=0.35 l=80
* n1 floats with the bias off, so stage two is cut by the nmos bias line
xm2off s2b nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35
xm3 p2 p2 vin vin sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
xm4 out p2 vin vin sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
* 7 ua sink (5 to 10 ua over the corners), about twice what r2 draws with n2 between ground
* and vref, so at 20 ma stage two sources 1.2 ua at slow_cold, 4.5 ua at tt and 8.5 ua at fast_hot
xm5 out nsink vss vss sky130_fd_pr__nfet_01v8 w=72 l=4 nf=8 ad=10.44 as=11.6 pd=76.64 ps=86.22
* 400 kohm load to vin
* sets the ff3 gain and the n2 pole, and lets the gate follow vin at 100 khz
xr2 vin out vss sky130_fd_pr__res_high_po w=0.35 l=431

* ff3, dc feedforward from fb into n2
* the pair's wells are at vin, which raises its vsg enough for the lvt loads to leave it
* working with its gates near ground, so the loop follows ss from the start of the ramp
xf3fb f3a fbg tail3 vin sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35
xf3ref f3b ref tail3 vin sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35
xf3ss ssb ss tail3 vin sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35
xf3da f3a f3a vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
xf3db f3b f3b vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
* output mirrors at twice the side current, gm 180 to 270 us over the corners
xf3sink out f3a vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8
xf3copy p3 f3b vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
xf3pd p3 p3 vin vin sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=1.16 as=2.32 pd=9.16 ps=12.32
xf3src out p3 vin vin sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=2.32 as=3.48 pd=18.32 ps=27.48

* supply feedforward into n2
* With n2 near 0.14 V the two sinks above load it to ground at three times their flat output
* conductance, so n2 and the gate lag the supply ripple. A source from vin whose gate is held to
* ground above 11 to 13 khz returns that conductance as a current. A cascode on ncas passes it
* only while n2 is near ground, so it acts at slow_cold and is off at tt and fast_hot, where n2
* sits at 0.67 and 1.23 V at 20 ma.
* 0.23 ua at slow_cold, 0.35 ua at tt and 0.51 ua at fast_hot, from a weakly inverted diode so
* that stage two keeps most of its current
xripsink ripple_bias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.15 as=0.15 pd=1.58 ps=1.58
xripdiode ripple_bias ripple_bias vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 mohm against the gate capacitor
xripres ripple_bias ripple_gate vss sky130_fd_pr__res_high_po w=0.35 l=1080
xripcap vss ripple_gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=20 nf=8 ad=11.6 as=14.5 pd=84.64 ps=105.8
* gm 4.5 us at slow_cold against the sinks' 4.7 us
xripsrc ripple_drain ripple_gate vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xripcas out ncas ripple_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ff1 and ff2, push and pull into n3, reaching n2 through c_f
xffb ffa fbg tailf tailf sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
xfref n3 ref tailf tailf sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
xfss ssc ss tailf tailf sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
xffd ffa ffa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xffpull n3 ffa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* r3 to a 0.5 v bias made by an nmos diode
xr3 n3 b3 vss sky130_fd_pr__res_high_po w=0.35 l=108
xb3s b3 ibias vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3d b3 b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* c_f, opened at n2 in calibration
xcf n3 cfn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsfn cfn calb out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsfp cfn cal out vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* held at vin in calibration like c_m
xsfh cfn calb vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kickback capacitor on n2 during the search
xck ckn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xskn ckn cal out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xskp ckn calb out vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends error_amp
