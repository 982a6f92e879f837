* both channels with their bias and phase generators, no controller
.include cells/sampler_core.spice

* The select flip-flop stands in for the controller's channel sequence. It
* toggles on the falling clock edge and starts with channel B while the bias
* is not yet up. No clock gate, so clk drives the core's clock buffer.
.subckt channel_pair vdd vss inp inn clk en outap outan outbp outbn
Xenbuf en vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xclkinv clk_int vss vss vdd vdd clk_n sky130_fd_sc_hd__clkinv_2
Xsel clk_n sel_b bias_ok vss vss vdd vdd sel_a sel_b sky130_fd_sc_hd__dfrbp_1
Xcore vdd vss inp inn clk bias_en sel_a sel_b bias_en bias_en outap outan outbp outbn clk_int bias_ok
+ sampler_core
Cw_bias_en bias_en vss 30f
.ends channel_pair
