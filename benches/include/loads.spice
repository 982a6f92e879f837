* next-stage loads of the held outputs
* 0.5 pF of MIM per side, as the first pipeline stage's sampling capacitor
.subckt next_stage outap outan outbp outbn vss
Xla outap vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
Xlan outan vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
Xlb outbp vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
Xlbn outbn vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends next_stage
