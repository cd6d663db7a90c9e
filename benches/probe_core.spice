* regulator with the feedback tap and the pass gate brought out for loop probes

.subckt probe_core vin vss vout vref en cal strobe ss_rst d5 d4 d3 d2 d1 d0 bias_ok cmp
+ fb_div fb_amp gate_drv gate_pass
xcore vin vss vout vref en cal strobe ss_rst d5 d4 d3 d2 d1 d0 bias_ok cmp
+ fb_div fb_amp gate_drv gate_pass cg cg sg sg lg lg kalstart_analog
.ends probe_core

* the same with the limiter's sense equaliser, soft-start current loop and low-voltage sink brought out
.subckt probe_limiter vin vss vout vref en cal strobe ss_rst d5 d4 d3 d2 d1 d0 bias_ok cmp
+ cgate_amp cgate_casc sgate_amp sgate_fol lgate_amp lgate_sink
xcore vin vss vout vref en cal strobe ss_rst d5 d4 d3 d2 d1 d0 bias_ok cmp
+ fb fb gate gate cgate_amp cgate_casc sgate_amp sgate_fol lgate_amp lgate_sink kalstart_analog
.ends probe_limiter
