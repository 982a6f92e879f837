* sampler_core: both channels with their clock buffer, bias and phase generators
.include cells/phase_gen.spice

* The top level and the channel-pair benches share this cell, so the model
* takes its sampling delays from the same clock wiring that the product has.
.subckt sampler_core vdd vss inp inn clk_gated bias_en sel_a sel_b run_a run_b
+ outap outan outbp outbn clk_int bias_ok

* clock buffer
Xclkbuf clk_gated vss vss vdd vdd clk_int sky130_fd_sc_hd__clkbuf_4
Cw_clk_int clk_int vss 40f

* bias and references
Xbias vdd vss bias_en ib_a ib_b vr vg_a vg_b bias_ok bias_gen
Cw_ib_a ib_a vss 20f
Cw_ib_b ib_b vss 20f
Cw_vr vr vss 40f
Cw_vg_a vg_a vss 40f
Cw_vg_b vg_b vss 40f
Cw_bias_ok bias_ok vss 10f

* phase generators
Xphase_a vdd vss clk_int sel_a run_a phi1_a phi1e_a phi2_a s1_a phase_gen
Xphase_b vdd vss clk_int sel_b run_b phi1_b phi1e_b phi2_b s1_b phase_gen
Cw_phi1_a phi1_a vss 20f
Cw_phi1e_a phi1e_a vss 10f
Cw_phi2_a phi2_a vss 20f
Cw_s1_a s1_a vss 10f
Cw_phi1_b phi1_b vss 20f
Cw_phi1e_b phi1e_b vss 10f
Cw_phi2_b phi2_b vss 20f
Cw_s1_b s1_b vss 10f

* channels
Xch_a vdd vss inp inn outap outan vr vg_a ib_a phi1_a phi1e_a phi2_a s1_a run_a sh_channel
Xch_b vdd vss inp inn outbp outbn vr vg_b ib_b phi1_b phi1e_b phi2_b s1_b run_b sh_channel
Cw_inp inp vss 30f
Cw_inn inn vss 30f
.ends sampler_core
