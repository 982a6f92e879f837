* offset: held values of both channels at zero input, one mismatch sample
.include benches/include/channel_pair.spice
.include benches/include/loads.spice

.param fclk=40e6

* supply and pins
Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 5n 100p 100p {0.5/fclk-100p} {1/fclk})
Rclk clk_src clk 50
Ren en vdd 1k

* input at its common mode through 100 ohm per side
Vinp src_p 0 0.25
Vinn src_n 0 0.25
Rsp src_p inp 100
Rsn src_n inn 100

Xdut vdd 0 inp inn clk en outap outan outbp outbn channel_pair
Xload outap outan outbp outbn 0 next_stage

.save v(outap) v(outan) v(outbp) v(outbn)
+ v(xdut.xcore.phi1e_a) v(xdut.xcore.phi2_a) v(xdut.xcore.phi1e_b) v(xdut.xcore.phi2_b)

.options klu

.control
tran 50p 500n 0 1n
let vouta = v(outap) - v(outan)
let voutb = v(outbp) - v(outbn)
let phi1e_a = v(xdut.xcore.phi1e_a)
let phi2_a = v(xdut.xcore.phi2_a)
let phi1e_b = v(xdut.xcore.phi1e_b)
let phi2_b = v(xdut.xcore.phi2_b)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata offset.dat vouta voutb phi1e_a phi2_a phi1e_b phi2_b
rusage time
.endc
.end
