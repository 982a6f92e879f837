* settle: full-scale step at 40 MS/s, clock stopped in a later hold of the same channel
.include cells/controller.spice
.include cells/biaxial_sampler.spice
.include benches/include/loads.spice

* The step comes 4.5 ns after the clock pin falls at 817.55 ns, clear of
* that edge's sampling instant (about 1 ns later at tt). valid rises near
* 0.64 us at tt and 0.75 us at ss_cold. The channel that tracks next samples
* at 842.55 ns and every 50 ns after it, the other channel 25 ns later. The
* clock stops after the other channel's sample at 1067.55 ns, so the fifth
* hold of the step channel still sees that channel's track, as every normal
* hold does, and then runs on for 420 ns past the time it would have ended.
.param fclk=40e6 ten=20n tstep=822n tstop_clock=1070n

* supply and pins
Vdd vdd 0 {vdd}
Vclk clk_raw 0 PULSE(0 {vdd} 5n 100p 100p {0.5/fclk-100p} {1/fclk})
Bclk clk_src 0 V = time < {tstop_clock} ? v(clk_raw) : 0
Rclk clk_src clk 50
Ven en_src 0 PULSE(0 {vdd} {ten} 100p 100p 1 2)
Ren en_src en 1k
Rspeed speed vdd 1k

* input, full-scale step from -0.4 V to +0.4 V differential
Vinp src_p 0 PWL(0 0.05 {tstep} 0.05 {tstep+100p} 0.45)
Vinn src_n 0 PWL(0 0.45 {tstep} 0.45 {tstep+100p} 0.05)
Rsp src_p inp 100
Rsn src_n inn 100

Xdut vdd 0 inp inn clk en speed outap outan outbp outbn valid biaxial_sampler
Xload outap outan outbp outbn 0 next_stage
Cvalid valid 0 10f

.save v(outap) v(outan) v(outbp) v(outbn) v(valid) v(inp) v(inn)
+ v(xdut.xcore.phi1e_a) v(xdut.xcore.phi2_a) v(xdut.xcore.phi1e_b) v(xdut.xcore.phi2_b)

* KLU solves the extracted kit cells' dense coupling about a fifth faster
.options klu

.control
tran 50p 1500n 0 1n
let vouta = v(outap) - v(outan)
let voutb = v(outbp) - v(outbn)
let vin = v(inp) - v(inn)
let phi1e_a = v(xdut.xcore.phi1e_a)
let phi2_a = v(xdut.xcore.phi2_a)
let phi1e_b = v(xdut.xcore.phi1e_b)
let phi2_b = v(xdut.xcore.phi2_b)
let valid = v(valid)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata settle.dat vouta voutb vin phi1e_a phi2_a phi1e_b phi2_b valid
rusage time
.endc
.end
