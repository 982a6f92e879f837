* supply_threshold: bias_gen's rising and falling bias_ok thresholds in dc supply sweeps, en high
Vdd vdd 0 {vdd}
Xb vdd 0 vdd iba ibb vr vg ok bias_gen
Xla iba iba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xlb ibb ibb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.control
op
print v(xb.xcore.sdiv) v(xb.xcore.sref) v(xb.xcore.vdda) v(vr) v(vg)

* rising supply
dc Vdd 0.5 1.45 0.002
let hv = v(vdd) / 2
let sg_r = v(xb.xcore.sg) - hv
let ok_r = v(ok) - hv
meas dc supply_vdd when sg_r=0 cross=last
meas dc ok_vdd when ok_r=0 cross=last

* edges of bias_ok over the whole sweep
let n = length(ok_r)
let high = ok_r gt 0
let step = high[1,n-1] - high[0,n-2]
let ok_edges = mean(abs(step)) * length(step)
echo "supply_vdd = $&supply_vdd"
echo "ok_vdd = $&ok_vdd"
echo "ok_edges = $&ok_edges"

* falling supply, from the good state
dc Vdd 1.45 0.9 -0.002
let hv = v(vdd) / 2
let ok_r = v(ok) - hv
meas dc ok_fall_vdd when ok_r=0 cross=1
echo "ok_fall_vdd = $&ok_fall_vdd"
.endc
.end
