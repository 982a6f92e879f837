* wake: enable with a DC input, then supply ramps of 0.1 us and 10 us with enable high
.include cells/controller.spice
.include cells/biaxial_sampler.spice
.include benches/include/loads.spice

* Three wake-ups in one record, so one digital simulation serves them all.
* en rises at 20 ns with the supply steady. The supply then collapses at
* 1.4 us and ramps back in 0.1 us from 1.6 us, and collapses again at 3.0 us
* and ramps back in 10 us from 3.2 us. en follows the supply from 1.4 us on.
.param fclk=40e6

* supply and pins
Vdd vdd 0 PWL(0 {vdd} 1.40u {vdd} 1.42u 0 1.6u 0 1.7u {vdd} 3.0u {vdd} 3.02u 0 3.2u 0 13.2u {vdd})
Ven en_src 0 PWL(0 0 20n 0 20.1n {vdd} 1.40u {vdd} 1.42u 0 1.6u 0 1.7u {vdd} 3.0u {vdd} 3.02u 0 3.2u 0 13.2u {vdd})
Ren en_src en 1k
Vclk clk_raw 0 PULSE(0 1 5n 100p 100p {0.5/fclk-100p} {1/fclk})
Bclk clk_src 0 V = v(clk_raw) * v(vdd)
Rclk clk_src clk 50
Rspeed speed vdd 1k

* input, 0.3 V differential DC through 100 ohm per side
Vinp src_p 0 0.40
Vinn src_n 0 0.10
Rsp src_p inp 100
Rsn src_n inn 100

Xdut vdd 0 inp inn clk en speed outap outan outbp outbn valid biaxial_sampler
Xload outap outan outbp outbn 0 next_stage
Cvalid valid 0 10f

.save v(outap) v(outan) v(outbp) v(outbn) v(valid) v(en) v(vdd)
+ v(xdut.phi1e_a) v(xdut.phi2_a) v(xdut.phi1e_b) v(xdut.phi2_b)

.control
tran 50p 14.6u 0 200p
let vouta = v(outap) - v(outan)
let voutb = v(outbp) - v(outbn)
let phi1e_a = v(xdut.phi1e_a)
let phi2_a = v(xdut.phi2_a)
let phi1e_b = v(xdut.phi1e_b)
let phi2_b = v(xdut.phi2_b)
let valid = v(valid)
let en = v(en)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake.dat vouta voutb phi1e_a phi2_a phi1e_b phi2_b valid en vdd
rusage time
.endc
.end
