* kalstart_ctrl in icarus through d_cosim

.subckt kalstart_ctrl_cosim clk en bias_ok cmp cal strobe ss_rst cal_done
+ trim5 trim4 trim3 trim2 trim1 trim0 vin vss

* thresholds and output levels follow the corner supply
* The clock gets a single threshold because a level between in_low and
* in_high reads as x, and 0-x-1 counts as two rising edges in Verilog.
abridge_clk [clk] [clk_d] ctrl_clk
.model ctrl_clk adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=1e-9 fall_delay=1e-9

abridge_in [en bias_ok cmp] [en_d bias_ok_d cmp_d] ctrl_in
.model ctrl_in adc_bridge in_low={0.35*vdd} in_high={0.65*vdd}
+ rise_delay=1e-9 fall_delay=1e-9

actrl [clk_d en_d bias_ok_d cmp_d]
+ [cal_d strobe_d ss_rst_d cal_done_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/kalstart_ctrl.vvp"]

abridge_out [cal_d strobe_d ss_rst_d cal_done_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [cal strobe ss_rst cal_done trim5 trim4 trim3 trim2 trim1 trim0] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=2e-9 t_fall=2e-9

.ends kalstart_ctrl_cosim
