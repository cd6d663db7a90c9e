* kalstart feedback divider

.subckt divider vout fb vss

* upper half, four 37.5 kohm units
* 0.69 um wide units of 80 um, placed a b b a a b b a with a dummy at each end
xa1 vout a1 vss sky130_fd_pr__res_high_po w=0.69 l=79.6
xa2 a1 a2 vss sky130_fd_pr__res_high_po w=0.69 l=79.6
xa3 a2 a3 vss sky130_fd_pr__res_high_po w=0.69 l=79.6
xa4 a3 fb vss sky130_fd_pr__res_high_po w=0.69 l=79.6

* lead capacitor across the upper half, 1 pf
* its zero, 0.8 to 1.4 mhz over the corners, sits near the n2 pole just above the 20 ma crossover
xlead vout fb sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* lower half
xb1 fb b1 vss sky130_fd_pr__res_high_po w=0.69 l=79.6
xb2 b1 b2 vss sky130_fd_pr__res_high_po w=0.69 l=79.6
xb3 b2 b3 vss sky130_fd_pr__res_high_po w=0.69 l=79.6
xb4 b3 vss vss sky130_fd_pr__res_high_po w=0.69 l=79.6

* dummies
xd1 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=79.6
xd2 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=79.6

* tap wiring to the amplifier, about 60 um
cfb fb vss 6f

.ends divider
