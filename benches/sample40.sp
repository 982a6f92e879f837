* sample40: whole sampler from wake, 40 MS/s, 9.375 MHz full-scale input
.include cells/controller.spice
.include cells/biaxial_sampler.spice
.include benches/include/loads.spice

.param fclk=40e6 fin={fclk*15/64} ten=20n

* supply and pins
Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 5n 100p 100p {0.5/fclk-100p} {1/fclk})
Rclk clk_src clk 50
Ven en_src 0 PULSE(0 {vdd} {ten} 100p 100p 1 2)
Ren en_src en 1k
Rspeed speed vdd 1k

* input, 0.8 Vpp differential through 100 ohm per side
Vinp src_p 0 SIN(0.25 0.2 {fin})
Vinn src_n 0 SIN(0.25 -0.2 {fin})
Rsp src_p inp 100
Rsn src_n inn 100

Xdut vdd 0 inp inn clk en speed outap outan outbp outbn valid biaxial_sampler
Xload outap outan outbp outbn 0 next_stage
Cvalid valid 0 10f

.save v(outap) v(outan) v(outbp) v(outbn) v(valid) v(clk) i(Vdd)
+ v(xdut.xcore.phi1_a) v(xdut.xcore.phi1e_a) v(xdut.xcore.phi2_a) v(xdut.xcore.phi1_b) v(xdut.xcore.phi1e_b) v(xdut.xcore.phi2_b)
+ v(xdut.xcore.vr) v(xdut.xcore.vg_a) v(xdut.xcore.vg_b)

* KLU solves the extracted kit cells' dense coupling about a fifth faster
.options klu

.control
tran 50p 2.55u 0 1n
let vouta = v(outap) - v(outan)
let voutb = v(outbp) - v(outbn)
let cma = (v(outap) + v(outan)) / 2
let cmb = (v(outbp) + v(outbn)) / 2
let isupply = -i(Vdd)
let phi1_a = v(xdut.xcore.phi1_a)
let phi1e_a = v(xdut.xcore.phi1e_a)
let phi2_a = v(xdut.xcore.phi2_a)
let phi1_b = v(xdut.xcore.phi1_b)
let phi1e_b = v(xdut.xcore.phi1e_b)
let phi2_b = v(xdut.xcore.phi2_b)
let vr = v(xdut.xcore.vr)
let vg_a = v(xdut.xcore.vg_a)
let vg_b = v(xdut.xcore.vg_b)
let valid = v(valid)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata sample40.dat vouta voutb cma cmb isupply phi1_a phi1e_a phi2_a phi1_b phi1e_b phi2_b vr vg_a vg_b valid clk
rusage time
.endc
.end
