* outer deck for the include test
.param vdd=1.8
.param other=2
.include wake_inner.spice
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/kalstart_ctrl.vvp"]
.end
