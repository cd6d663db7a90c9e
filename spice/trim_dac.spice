* kalstart trim dac

.subckt trim_dac vin vss ibias d5 d4 d3 d2 d1 d0 trimp trimn

* bias diode
* 64 units of 1/8, so each unit carries 1/64 of the bias
xdiode ibias ibias vin vin sky130_fd_pr__pfet_01v8 w=64 l=8 nf=64
+ ad=9.28 as=9.57 pd=82.56 ps=85.14

* binary sources
* one device per bit with 2^k fingers, so the mismatch draw scales with area
xsource5 tail5 ibias vin vin sky130_fd_pr__pfet_01v8 w=32 l=8 nf=32
+ ad=4.64 as=4.93 pd=41.28 ps=43.86
xsource4 tail4 ibias vin vin sky130_fd_pr__pfet_01v8 w=16 l=8 nf=16
+ ad=2.32 as=2.61 pd=20.64 ps=23.22
xsource3 tail3 ibias vin vin sky130_fd_pr__pfet_01v8 w=8 l=8 nf=8
+ ad=1.16 as=1.45 pd=10.32 ps=12.9
xsource2 tail2 ibias vin vin sky130_fd_pr__pfet_01v8 w=4 l=8 nf=4
+ ad=0.58 as=0.87 pd=5.16 ps=7.74
xsource1 tail1 ibias vin vin sky130_fd_pr__pfet_01v8 w=2 l=8 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16
xsource0 tail0 ibias vin vin sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit inverters
xinvn5 d5b d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp5 d5b d5 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn4 d4b d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp4 d4b d4 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn3 d3b d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3 d3b d3 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2 d2b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 d2b d2 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn1 d1b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 d1b d1 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn0 d0b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp0 d0b d0 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* steering pairs
* the on switch runs saturated with its gate at vss and cascodes the source
xswp5 trimp d5b tail5 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn5 trimn d5 tail5 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswp4 trimp d4b tail4 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn4 trimn d4 tail4 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswp3 trimp d3b tail3 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn3 trimn d3 tail3 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswp2 trimp d2b tail2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn2 trimn d2 tail2 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswp1 trimp d1b tail1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn1 trimn d1 tail1 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswp0 trimp d0b tail0 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn0 trimn d0 tail0 vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends trim_dac
