* ramp_detectors: bias_gen's detector outputs on the wake bench's supply, a collapse and a 10 us ramp with en following
Vs vdd_s 0 PWL(0 {vdd} 1.0u {vdd} 1.02u 0 1.1u 0 11.1u {vdd})
Ren vdd_s en 1k
Xdut vdd_s 0 en ib_a ib_b vr vg_a vg_b ok bias_gen
Xda ib_a ib_a vdd_s vdd_s sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad={0.29*24} as={0.29*24} pd={2*24.29} ps={2*24.29}
Xdb ib_b ib_b vdd_s vdd_s sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad={0.29*24} as={0.29*24} pd={2*24.29} ps={2*24.29}
Cw_ok ok 0 10f

.save v(vdd_s) v(ok) v(xdut.xcore.rg) v(xdut.xcore.rd) v(xdut.xcore.sg) v(xdut.xcore.xn) v(xdut.xcore.h)
+ v(xdut.xcore.hsn) v(xdut.xcore.z) v(xdut.xcore.x)

.control
set num_threads=1
tran 2n 13.6u 0 5n
let okh = v(ok) - v(vdd_s) / 2
meas tran tok when okh=0 rise=last
meas tran vdd_ok find v(vdd_s) at=tok
let hv = v(vdd_s) / 2
let rgh = v(xdut.xcore.rg) - hv
let sgh = v(xdut.xcore.sg) - hv
meas tran trg when rgh=0 rise=last
meas tran vdd_rg find v(vdd_s) at=trg
meas tran tsg when sgh=0 rise=last
meas tran vdd_sg find v(vdd_s) at=tsg
meas tran rd_mid find v(xdut.xcore.rd) at=8u
meas tran rg_mid find v(xdut.xcore.rg) at=8u
echo "ok_us = $&tok"
echo "rg_good_us = $&trg"
echo "sg_good_us = $&tsg"
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(vdd_s) v(ok) v(xdut.xcore.rg) v(xdut.xcore.rd) v(xdut.xcore.sg) v(xdut.xcore.z) v(xdut.xcore.x)
.endc
.end
