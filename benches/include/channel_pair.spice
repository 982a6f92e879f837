* both channels with their bias and phase generators, no controller
.include cells/phase_gen.spice

* The select flip-flop stands in for the controller's channel sequence. It
* toggles on the falling clock edge and starts with channel B while the bias
* is not yet up.
.subckt channel_pair vdd vss inp inn clk en outap outan outbp outbn
Xenbuf en vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xbias vdd vss bias_en ib_a ib_b vr vg bias_ok bias_gen
Xclkbuf clk vss vss vdd vdd clk_int sky130_fd_sc_hd__clkbuf_4
Xclkinv clk_int vss vss vdd vdd clk_n sky130_fd_sc_hd__clkinv_2
Xsel clk_n sel_b bias_ok vss vss vdd vdd sel_a sel_b sky130_fd_sc_hd__dfrbp_1
Xphase_a vdd vss clk_int sel_a bias_en phi1_a phi1e_a phi2_a s1_a phase_gen
Xphase_b vdd vss clk_int sel_b bias_en phi1_b phi1e_b phi2_b s1_b phase_gen
Xch_a vdd vss inp inn outap outan vr vg ib_a phi1_a phi1e_a phi2_a s1_a bias_en sh_channel
Xch_b vdd vss inp inn outbp outbn vr vg ib_b phi1_b phi1e_b phi2_b s1_b bias_en sh_channel
Cw_clk_int clk_int vss 40f
Cw_vr vr vss 40f
Cw_vg vg vss 40f
Cw_phi1_a phi1_a vss 20f
Cw_phi1e_a phi1e_a vss 10f
Cw_phi2_a phi2_a vss 20f
Cw_phi1_b phi1_b vss 20f
Cw_phi1e_b phi1e_b vss 10f
Cw_phi2_b phi2_b vss 20f
.ends channel_pair
