* kalstart pass device with its sense replica

.subckt pass_device vin gate vout sense

* main array
* 1600 fingers of 4 um, 20 mA at vsd 0.2 V with the gate at 0.31 V, ss -20C
* l = 0.18 um holds the leakage at ff 85C below the 0.1 mA minimum load
xmain vout gate vin vin sky130_fd_pr__pfet_01v8 w=6400 l=0.18 nf=1600
+ ad=928 as=928.58 pd=7664 ps=7673.58

* replica
* 16 unit fingers spread through the array, ratio 100, 1 sigma under 2%
xsense sense gate vin vin sky130_fd_pr__pfet_01v8 w=64 l=0.18 nf=16
+ ad=9.28 as=10.44 pd=76.64 ps=86.22

* gate wiring across the array, about 1.2 mm of metal 2
cgate gate vin 0.18p

.ends pass_device
