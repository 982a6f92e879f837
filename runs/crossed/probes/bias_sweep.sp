* bias_sweep: bias_gen detector outputs against a dc supply sweep, en high
Vdd vdd 0 {vdd}
Xb vdd 0 vdd iba ibb vr vg vg_b ok bias_gen
Xla iba iba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xlb ibb ibb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.control
op
let z = v(xb.xcore.z)
print v(xb.xcore.xn) v(xb.xcore.h) v(xb.xcore.hsn) v(xb.xcore.sg) v(ok)
print v(xb.xcore.hd) v(xb.xcore.hs) v(xb.xcore.g) v(xb.xcore.sdiv) v(xb.xcore.sref) v(xb.xcore.sc2) v(vr) v(vg) v(xb.xcore.vbn) v(xb.xcore.vdda)
dc Vdd 0.5 1.6 0.002
let hv = v(vdd) / 2
let xn_r = v(xb.xcore.xn) - hv
let h_r = v(xb.xcore.h) - hv
let hsn_r = v(xb.xcore.hsn) - hv
let sg_r = v(xb.xcore.sg) - hv
let ok_r = v(ok) - hv
meas dc core_vdd when xn_r=0 cross=last
meas dc headroom_vdd when h_r=0 cross=last
meas dc switch_vdd when hsn_r=0 cross=last
meas dc supply_vdd when sg_r=0 cross=last
meas dc ok_vdd when ok_r=0 cross=last
echo "core_vdd = $&core_vdd"
echo "headroom_vdd = $&headroom_vdd"
echo "switch_vdd = $&switch_vdd"
echo "supply_vdd = $&supply_vdd"
echo "ok_vdd = $&ok_vdd"
.endc
.end
