* supply_threshold: bias_gen's rising bias_ok threshold in a dc supply sweep, en high
Vdd vdd 0 {vdd}
Xb vdd 0 vdd iba ibb vr vg vg_b ok bias_gen
Xla iba iba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xlb ibb ibb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.control
op
print v(xb.xcore.sdiv) v(xb.xcore.sref) v(xb.xcore.vdda) v(vr) v(vg)

* The last crossing of each output, so that the undefined logic levels
* below about 0.7 V do not count.
dc Vdd 0.5 1.45 0.002
let hv = v(vdd) / 2
let sg_r = v(xb.xcore.sg) - hv
let ok_r = v(ok) - hv
meas dc supply_vdd when sg_r=0 cross=last
meas dc ok_vdd when ok_r=0 cross=last
echo "supply_vdd = $&supply_vdd"
echo "ok_vdd = $&ok_vdd"
.endc
.end
