* kalstart regulator core

.subckt kalstart_core vin vss vout vref en cal strobe ss_rst d5 d4 d3 d2 d1 d0 bias_ok cmp
xcore vin vss vout vref en cal strobe ss_rst d5 d4 d3 d2 d1 d0 bias_ok cmp fb fb gate gate cg cg sg sg
+ lg lg kalstart_analog
.ends kalstart_core

* the loop benches reach the feedback tap, the pass gate and the limiter's three local loops
* through these port pairs
.subckt kalstart_analog vin vss vout vref en cal strobe ss_rst d5 d4 d3 d2 d1 d0 bias_ok cmp
+ fb_div fb_amp gate_drv gate_pass cgate_amp cgate_casc sgate_amp sgate_fol lgate_amp lgate_sink

* logic inputs
xben en vss vss vin vin en_i sky130_fd_sc_hd__buf_2
xbcal cal vss vss vin vin cal_i sky130_fd_sc_hd__buf_2
xbstr strobe vss vss vin vin strobe_i sky130_fd_sc_hd__buf_2
xbss ss_rst vss vss vin vin ss_rst_i sky130_fd_sc_hd__buf_2
xbd5 d5 vss vss vin vin d5_i sky130_fd_sc_hd__buf_2
xbd4 d4 vss vss vin vin d4_i sky130_fd_sc_hd__buf_2
xbd3 d3 vss vss vin vin d3_i sky130_fd_sc_hd__buf_2
xbd2 d2 vss vss vin vin d2_i sky130_fd_sc_hd__buf_2
xbd1 d1 vss vss vin vin d1_i sky130_fd_sc_hd__buf_2
xbd0 d0 vss vss vin vin d0_i sky130_fd_sc_hd__buf_2

* the gate driver runs from the fall of cal, two clocks before the soft-start is released, so
* the gate settles at the plate hold's level with ss still on the output's tap
xdrven cal_i en_i vss vss vin vin drv_en sky130_fd_sc_hd__and2b_1

* logic outputs
xbok bias_ok_i vss vss vin vin bias_ok sky130_fd_sc_hd__buf_2
xbcmp q vss vss vin vin cmp sky130_fd_sc_hd__buf_2

* analog blocks
xbias vin vss en_i bias_ok_i ib_amp ib_drv ib_lim ib_dac vref bias
xamp vin vss vref ss fb_amp vout n2 ib_amp trimp trimn cal_i ramp lim en_i error_amp
xdrv vin vss n2 gate_drv ib_drv drv_en lim gate_driver
xpass vin gate_pass vout sense pass_device
xlim vin vss sense vout vref ib_lim lim ss ss_rst_i en_i cal_i
+ cgate_amp cgate_casc sgate_amp sgate_fol ramp lgate_amp lgate_sink current_limiter
xcmp vin vss n2 vref strobe_i q cal_comparator
xdac vin vss ib_dac d5_i d4_i d3_i d2_i d1_i d0_i trimp trimn trim_dac
xdiv vout fb_div vss divider
xdec vin vss vin_decap

* reference filter
* 2 pf against the 10 kohm source holds the comparator kickback off vref
xcref1 vref vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xcref2 vref vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6

* wiring
* vref runs to four blocks, n2 and the trim lines cross the amplifier, about 200 um each
* the divider tap also runs to the soft-start, about 150 um
cwfb fb_div vss 15f
cwref vref vss 20f
cwn2 n2 vss 15f
cwtp trimp vss 10f
cwtn trimn vss 10f

.ends kalstart_analog
