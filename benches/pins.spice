* logic pins through 1 kohm, for decks without the logic

.param env=1 calv=1 strv=0 ssrv=1 d5=0 d4=0 d3=0 d2=0 d1=0 d0=0
ven ens 0 {env*vdd}
ren ens en 1k
vcal cals 0 {calv*vdd}
rcal cals cal 1k
vstr strs 0 pulse(0 {strv*vdd} 1u 2n 2n 250n 1)
rstr strs strobe 1k
* ss_rst follows cal, as the logic holds the soft-start through calibration
vssr ssrs 0 {ssrv*calv*vdd}
rssr ssrs ss_rst 1k
vd5 d5s 0 {d5*vdd}
rd5 d5s d5 1k
vd4 d4s 0 {d4*vdd}
rd4 d4s d4 1k
vd3 d3s 0 {d3*vdd}
rd3 d3s d3 1k
vd2 d2s 0 {d2*vdd}
rd2 d2s d2 1k
vd1 d1s 0 {d1*vdd}
rd1 d1s d1 1k
vd0 d0s 0 {d0*vdd}
rd0 d0s d0 1k

* loads of the logic outputs
cok bias_ok 0 2f
ccmp cmp 0 2f
