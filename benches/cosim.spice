* Controller in Icarus through d_cosim
.model bdc_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bdc_ctrl_cosim.vvp"]
