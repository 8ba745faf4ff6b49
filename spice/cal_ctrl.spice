* The calibration controller of rtl/cal_ctrl.sv, run by Icarus inside ngspice (d_cosim).
* The bridges stand for the controller's 1.2 V pads, outputs swing 0 to vddd with 2 ns edges.
* Inputs switch at one threshold: a band between two thresholds hands Icarus an X, and
* 0 to X and X to 1 are both posedges, so every clock edge counted twice.

.subckt cal_ctrl clk rst_n cmp code_lv5 code_lv4 code_lv3 code_lv2 code_lv1 code_lv0 cal_en strobe settle_lv done vss

ain [clk rst_n cmp] [dclk drst dcmp] ctrl_in
.model ctrl_in adc_bridge in_low=0.6 in_high=0.6

adut [dclk drst dcmp] [dc5 dc4 dc3 dc2 dc1 dc0 den dstb dset ddone] null ctrl_sim
.model ctrl_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl.vvp"]

aout [dc5 dc4 dc3 dc2 dc1 dc0 den dstb dset ddone] [code_lv5 code_lv4 code_lv3 code_lv2 code_lv1 code_lv0 cal_en strobe settle_lv done] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n input_load=5f

* pad and wire
cwclk clk vss 50f
cwrst rst_n vss 50f
cwcmp cmp vss 20f

.ends cal_ctrl
