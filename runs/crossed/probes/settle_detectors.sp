* settle_detectors: the settle bench up to 600 ns, with bias_gen's detector outputs read at 600 ns
.include cells/controller.spice
.include cells/biaxial_sampler.spice
.include benches/include/loads.spice

* The step comes 4.5 ns after the clock pin falls at 817.55 ns, clear of
* that edge's sampling instant (about 1 ns later at tt). valid rises near
* 0.64 us at tt and 0.75 us at ss_cold. The channel that tracks next samples
* at 842.55 ns and every 50 ns after it. The clock stops after its fifth
* sample, at 1042.55 ns, so that hold runs to the end.
.param fclk=40e6 ten=20n tstep=822n tstop_clock=1045n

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

.save v(valid) v(xdut.bias_ok) v(xdut.xcore.vr) v(xdut.xcore.xbias.xcore.xn) v(xdut.xcore.xbias.xcore.h)
+ v(xdut.xcore.xbias.xcore.hsn) v(xdut.xcore.xbias.xcore.sg) v(xdut.xcore.xbias.xcore.z) v(xdut.xcore.xbias.xcore.sdiv)
+ v(xdut.xcore.xbias.xcore.sref) v(xdut.xcore.xbias.xcore.hs) v(xdut.xcore.xbias.xcore.vdda) v(xdut.xcore.xbias.xcore.vdds)
+ v(xdut.xcore.xbias.xcore.sbe) v(xdut.xcore.xbias.xcore.sc1) v(xdut.xcore.xbias.xcore.sc2) v(xdut.xcore.xbias.xcore.vbn)

* KLU solves the extracted kit cells' dense coupling about a fifth faster
.options klu

.control
tran 50p 600n 0 1n
foreach t 600n
  meas tran xn find v(xdut.xcore.xbias.xcore.xn) at=$t
  meas tran h find v(xdut.xcore.xbias.xcore.h) at=$t
  meas tran hsn find v(xdut.xcore.xbias.xcore.hsn) at=$t
  meas tran sg find v(xdut.xcore.xbias.xcore.sg) at=$t
  meas tran z find v(xdut.xcore.xbias.xcore.z) at=$t
  meas tran ok find v(xdut.bias_ok) at=$t
  meas tran vr find v(xdut.xcore.vr) at=$t
  meas tran hs find v(xdut.xcore.xbias.xcore.hs) at=$t
  meas tran divider find v(xdut.xcore.xbias.xcore.sdiv) at=$t
  meas tran reference find v(xdut.xcore.xbias.xcore.sref) at=$t
  meas tran switched find v(xdut.xcore.xbias.xcore.vdds) at=$t
  meas tran emitter find v(xdut.xcore.xbias.xcore.sbe) at=$t
  meas tran first find v(xdut.xcore.xbias.xcore.sc1) at=$t
  meas tran second find v(xdut.xcore.xbias.xcore.sc2) at=$t
  meas tran analog find v(xdut.xcore.xbias.xcore.vdda) at=$t
end
.endc
.end
