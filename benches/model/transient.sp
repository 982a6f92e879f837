* model transient: DC levels, ramp, full-scale step and held-channel feedthrough of both channels
.include benches/include/channel_pair.spice
.include benches/include/loads.spice

* The input sources (Vinp, Vinn) and the time the clock stops come from the
* model bench, which writes them into the run folder for each run.
.include @stimulus

.param fclk=40e6 tstop_clock=@clock_stop

* supply and pins
Vdd vdd 0 {vdd}
Vclk clk_raw 0 PULSE(0 {vdd} 5n 100p 100p {0.5/fclk-100p} {1/fclk})
Bclk clk_src 0 V = time < {tstop_clock} ? v(clk_raw) : 0
Rclk clk_src clk 50
Ren en vdd 1k
Rsp src_p inp 100
Rsn src_n inn 100

Xdut vdd 0 inp inn clk en outap outan outbp outbn channel_pair
Xload outap outan outbp outbn 0 next_stage

.save v(outap) v(outan) v(outbp) v(outbn) v(inp) v(inn) v(clk)
+ v(xdut.xcore.phi1e_a) v(xdut.xcore.phi2_a) v(xdut.xcore.phi1e_b) v(xdut.xcore.phi2_b)

* KLU solves the extracted kit cells' dense coupling about a fifth faster
.options klu

.control
tran 50p @stop 0 1n
let vouta = v(outap) - v(outan)
let voutb = v(outbp) - v(outbn)
let vin = v(inp) - v(inn)
let clk = v(clk)
let phi1e_a = v(xdut.xcore.phi1e_a)
let phi2_a = v(xdut.xcore.phi2_a)
let phi1e_b = v(xdut.xcore.phi1e_b)
let phi2_b = v(xdut.xcore.phi2_b)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata transient.dat vouta voutb vin clk phi1e_a phi2_a phi1e_b phi2_b
rusage time
.endc
.end
