* wake_slow: 10 us supply ramp with enable high, DC input, 20 MS/s
.include cells/controller.spice
.include cells/biaxial_sampler.spice
.include benches/include/loads.spice

* The ramp runs at 20 MS/s on channel A, and the record ends once valid and
* a few settled samples follow, because the idle part of the ramp costs
* clock edges only.

* supply and pins
Vdd vdd 0 PWL(0 0 0.1u 0 10.1u {vdd})
Ren en vdd 1k
Rspeed speed 0 1k
Vclk20 clk20 0 PULSE(0 1 5n 100p 100p 24.9n 50n)
Bclk clk_src 0 V = v(vdd) * v(clk20)
Rclk clk_src clk 50

* input, 0.3 V differential DC through 100 ohm per side
Vinp src_p 0 0.40
Vinn src_n 0 0.10
Rsp src_p inp 100
Rsn src_n inn 100

Xdut vdd 0 inp inn clk en speed outap outan outbp outbn valid biaxial_sampler
Xload outap outan outbp outbn 0 next_stage
Cvalid valid 0 10f

.save v(outap) v(outan) v(valid) v(vdd) v(clk) v(xdut.phi1e_a) v(xdut.phi2_a)

.control
tran 50p 10.9u 0 5n
let vouta = v(outap) - v(outan)
let phi1e_a = v(xdut.phi1e_a)
let phi2_a = v(xdut.phi2_a)
let valid = v(valid)
let vdd = v(vdd)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake_slow.dat vouta phi1e_a phi2_a valid vdd clk
rusage time
.endc
.end
