* resistive loop of known gain for the probe arithmetic
* an inverting gain of 10 drives 1 kohm into a 1 kohm load, which feeds a 1 kohm input,
* so the loop gain is 10/3 at every frequency, and the probes see it through the loading

.param vi=0 ii=0
rin y 0 1k
egain e 0 y 0 -10
rout e x 1k
rload x 0 1k
vprobe y x dc 0 ac {vi}
iprobe 0 x dc 0 ac {ii}

.control
alterparam vi = 1
reset
ac dec 5 1k 100k
wrdata loop_fb_v.txt v(x) v(y) i(vprobe)
alterparam vi = 0
alterparam ii = 1
reset
ac dec 5 1k 100k
wrdata loop_fb_i.txt v(x) v(y) i(vprobe)
.endc
.end
