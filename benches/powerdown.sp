* powerdown: supply current and node levels after en falls, clock running and clock stopped
.include cells/controller.spice
.include cells/biaxial_sampler.spice
.include benches/include/loads.spice

* en rises at 20 ns, and falls at 0.46 us with both channels running, the
* clock running and a full-scale sine at the input. It rises again at 1.26 us
* while the input settles to its common mode, the clock stops low at 1715 ns,
* and en falls again at 1.77 us. The nodes are read on the 20 ns grid of
* linearize, so both cases end on it.
.param fclk=40e6 fin={fclk*15/64} tstop_clock=1715n

* supply and pins
Vdd vdd 0 {vdd}
Ven en_src 0 PWL(0 0 20n 0 20.1n {vdd} 0.46u {vdd} 0.4601u 0 1.26u 0 1.2601u {vdd} 1.77u {vdd} 1.7701u 0)
Ren en_src en 1k
Vclk clk_raw 0 PULSE(0 {vdd} 5n 100p 100p {0.5/fclk-100p} {1/fclk})
Bclk clk_src 0 V = time < {tstop_clock} ? v(clk_raw) : 0
Rclk clk_src clk 50
Rspeed speed vdd 1k

* input, full-scale sine fading to its common mode from 1.26 us to 1.36 us
Bfade fade 0 V = time < 1.26u ? 1 : (time > 1.36u ? 0 : (1.36u - time) / 100n)
Binp src_p 0 V = 0.25 + 0.2 * v(fade) * sin(2 * pi * {fin} * time)
Binn src_n 0 V = 0.25 - 0.2 * v(fade) * sin(2 * pi * {fin} * time)
Rsp src_p inp 100
Rsn src_n inn 100

Xdut vdd 0 inp inn clk en speed outap outan outbp outbn valid biaxial_sampler
Xload outap outan outbp outbn 0 next_stage
Cvalid valid 0 10f

* KLU solves the extracted kit cells' dense coupling about a fifth faster
.options klu

.control
tran 20n 2.52u 0 2n
let isupply = -i(Vdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata powerdown.dat isupply
linearize
wrdata nodes.dat all
rusage time
.endc
.end
