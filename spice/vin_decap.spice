* kalstart supply decoupling

.subckt vin_decap vin vss

* series damping
* 1.5 ohm with the 1 nh bond wire and 110 pf gives q near 2
xr vin top sky130_fd_pr__res_generic_po w=32 l=1

* nmos capacitor, 110 pf
* l = 8 um keeps the channel resistance small against the damping resistor
xc vss top vss vss sky130_fd_pr__nfet_01v8 w=1600 l=8 nf=200
+ ad=464 as=466.32 pd=3328 ps=3344.64

.ends vin_decap
