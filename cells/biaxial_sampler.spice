* biaxial_sampler top level
.include cells/sampler_core.spice

.subckt biaxial_sampler vdd vss inp inn clk en speed outap outan outbp outbn valid

* clock gate
* The gate sits at the pin, so power-down stops every internal clock and
* only the gate's own input keeps toggling.
Xgate clk bias_en vss vss vdd vdd clk_gated sky130_fd_sc_hd__dlclkp_4
Cw_clk_gated clk_gated vss 5f

* enable
Xenbuf en vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
Cw_bias_en bias_en vss 30f

* controller
Xctl vdd vss clk_int bias_en bias_ok speed sel_a sel_b run_a run_b valid controller_cosim
Cw_sel_a sel_a vss 10f
Cw_sel_b sel_b vss 10f
Cw_run_a run_a vss 30f
Cw_run_b run_b vss 30f

* channels with their bias and phases
Xcore vdd vss inp inn clk_gated bias_en sel_a sel_b run_a run_b outap outan outbp outbn clk_int bias_ok
+ sampler_core
.ends biaxial_sampler
