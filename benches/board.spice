* board around the macro

* supply
* the bench's source drives vsup, and the die sees it through the board and the bond wire
rsup vsup vboard 0.1
cboard vboard vbc 1u
rboard vbc 0 5m
lbond vboard vin 1n

* reference
rref vrefs vref 10k

* output capacitor
cout vout vesr 1u
resr vesr vesl 10m
lesl vesl 0 0.5n
