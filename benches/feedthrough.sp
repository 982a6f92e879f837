* feedthrough: both channels holding with the clock stopped, 9 MHz full-scale input
.include benches/include/channel_pair.spice
.include benches/include/loads.spice

* The bias starts from its operating point, and the clock stops low after
* its falling edge at 242.55 ns. The input starts a quarter period ahead, so
* that from the clock stop on it is the same as in a 250 ns longer run.
.param fclk=40e6 fin=9e6 tstop_clock=245n

* supply and pins
Vdd vdd 0 {vdd}
Vclk clk_raw 0 PULSE(0 {vdd} 5n 100p 100p {0.5/fclk-100p} {1/fclk})
Bclk clk_src 0 V = time < {tstop_clock} ? v(clk_raw) : 0
Rclk clk_src clk 50
Ren en vdd 1k

* input, 0.8 Vpp differential through 100 ohm per side
Vinp src_p 0 SIN(0.25 0.2 {fin} 0 0 90)
Vinn src_n 0 SIN(0.25 -0.2 {fin} 0 0 90)
Rsp src_p inp 100
Rsn src_n inn 100

Xdut vdd 0 inp inn clk en outap outan outbp outbn channel_pair
Xload outap outan outbp outbn 0 next_stage

.save v(outap) v(outan) v(outbp) v(outbn) v(inp) v(inn) v(clk)

* KLU solves the extracted kit cells' dense coupling about a fifth faster
.options klu

.control
tran 50p 600n 0 1n
let vouta = v(outap) - v(outan)
let voutb = v(outbp) - v(outbn)
let vin = v(inp) - v(inn)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata feedthrough.dat vouta voutb vin clk
rusage time
.endc
.end
