* controller_cosim: controller RTL in Icarus through d_cosim, with bridges and kit output buffers

.subckt controller_cosim vdd vss clk en bias_ok speed sel_a sel_b run_a run_b valid

* inputs, threshold at half the corner's supply
.model ctl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
ain [clk en bias_ok speed] [dclk den dbias_ok dspeed] ctl_in

* Icarus model of rtl/controller.sv
* delay stands for the clock-to-output time of the kit flip-flops, so sel
* and run reach the phase generators after the clock edge.
.model ctl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"] delay=300p
actl [dclk den dbias_ok dspeed] [dsel_a dsel_b drun_a drun_b dvalid] ctl_rtl

* outputs, at the corner's supply
.model ctl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)
aout [dsel_a dsel_b drun_a drun_b dvalid] [sel_a_raw sel_b_raw run_a_raw run_b_raw valid_raw] ctl_out

* kit drivers for real edges
Xbuf_sel_a sel_a_raw vss vss vdd vdd sel_a sky130_fd_sc_hd__buf_2
Xbuf_sel_b sel_b_raw vss vss vdd vdd sel_b sky130_fd_sc_hd__buf_2
Xbuf_run_a run_a_raw vss vss vdd vdd run_a sky130_fd_sc_hd__buf_2
Xbuf_run_b run_b_raw vss vss vdd vdd run_b sky130_fd_sc_hd__buf_2
Xbuf_valid valid_raw vss vss vdd vdd valid sky130_fd_sc_hd__buf_2

* wire to the phase generators and the valid pin
Cw_sel_a sel_a vss 5f
Cw_sel_b sel_b vss 5f
Cw_run_a run_a vss 5f
Cw_run_b run_b vss 5f
Cw_valid valid vss 5f

.ends controller_cosim
