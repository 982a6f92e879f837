* wake_ramp: 0.1 us supply ramp with enable high, DC input, 40 MS/s
.include cells/controller.spice
.include cells/biaxial_sampler.spice
.include benches/include/loads.spice

* supply and pins
Vdd vdd 0 PWL(0 0 0.1u 0 0.2u {vdd})
Ren en vdd 1k
Rspeed speed vdd 1k
Vclk40 clk40 0 PULSE(0 1 5n 100p 100p 12.4n 25n)
Bclk clk_src 0 V = v(vdd) * v(clk40)
Rclk clk_src clk 50

* input, 0.3 V differential DC through 100 ohm per side
Vinp src_p 0 0.40
Vinn src_n 0 0.10
Rsp src_p inp 100
Rsn src_n inn 100

Xdut vdd 0 inp inn clk en speed outap outan outbp outbn valid biaxial_sampler
Xload outap outan outbp outbn 0 next_stage
Cvalid valid 0 10f

.save v(outap) v(outan) v(outbp) v(outbn) v(valid) v(en) v(vdd) v(clk)
+ v(xdut.xcore.phi1e_a) v(xdut.xcore.phi2_a) v(xdut.xcore.phi1e_b) v(xdut.xcore.phi2_b)

.options klu

.control
tran 50p 2.8u 0 1n
let vouta = v(outap) - v(outan)
let voutb = v(outbp) - v(outbn)
let phi1e_a = v(xdut.xcore.phi1e_a)
let phi2_a = v(xdut.xcore.phi2_a)
let phi1e_b = v(xdut.xcore.phi1e_b)
let phi2_b = v(xdut.xcore.phi2_b)
let valid = v(valid)
let en = v(en)
let vdd = v(vdd)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake_ramp.dat vouta voutb phi1e_a phi2_a phi1e_b phi2_b valid en vdd clk
rusage time
.endc
.end
