* regulator with the feedback tap and the pass gate brought out for loop probes

.subckt probe_core vin vss vout vref en cal strobe ss_rst d5 d4 d3 d2 d1 d0 bias_ok cmp
+ fb_div fb_amp gate_drv gate_pass
xcore vin vss vout vref en cal strobe ss_rst d5 d4 d3 d2 d1 d0 bias_ok cmp
+ fb_div fb_amp gate_drv gate_pass kalstart_analog
.ends probe_core
