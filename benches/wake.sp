* wake: enable with a DC input, then a 10 us supply ramp with enable high
.include cells/controller.spice
.include cells/biaxial_sampler.spice
.include benches/include/loads.spice

* Two wake-ups in one record, so one digital simulation serves both. en
* rises at 20 ns with the supply steady, at 40 MS/s. The supply then
* collapses at 1.0 us, speed falls and the clock drops to 20 MHz while it is
* down, and the supply ramps back in 10 us from 1.1 us with en following it.
* The ramp runs at 20 MS/s so that the record fits the CPU time of one run.

* supply and pins
Vdd vdd 0 PWL(0 {vdd} 1.0u {vdd} 1.02u 0 1.1u 0 11.1u {vdd})
Ven en_src 0 PWL(0 0 20n 0 20.1n {vdd} 1.0u {vdd} 1.02u 0 1.1u 0 11.1u {vdd})
Ren en_src en 1k
Vspeed speed_src 0 PWL(0 {vdd} 1.0u {vdd} 1.02u 0)
Rspeed speed_src speed 1k
* Each clock runs only while it is selected, because the edges of an unused
* source still cost time steps.
Vclk40 clk40 0 PULSE(0 1 5n 100p 100p 12.4n 25n 42)
Vclk20 clk20 0 PULSE(0 1 1055n 100p 100p 24.9n 50n)
Bclk clk_src 0 V = v(vdd) * (time < 1.05u ? v(clk40) : v(clk20))
Rclk clk_src clk 50

* input, 0.3 V differential DC through 100 ohm per side
Vinp src_p 0 0.40
Vinn src_n 0 0.10
Rsp src_p inp 100
Rsn src_n inn 100

Xdut vdd 0 inp inn clk en speed outap outan outbp outbn valid biaxial_sampler
Xload outap outan outbp outbn 0 next_stage
Cvalid valid 0 10f

.save v(outap) v(outan) v(outbp) v(outbn) v(valid) v(en) v(vdd) v(clk) v(xdut.bias_ok)
+ v(xdut.xcore.phi1e_a) v(xdut.xcore.phi2_a) v(xdut.xcore.phi1e_b) v(xdut.xcore.phi2_b)

.options klu

.control
tran 50p 13.6u 0 5n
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
let bias_ok = v(xdut.bias_ok)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake.dat vouta voutb phi1e_a phi2_a phi1e_b phi2_b valid en vdd clk bias_ok
rusage time
.endc
.end
