* supply_terms: the supply detector's terms in a dc supply sweep, en high
Vdd vdd 0 {vdd}
Xb vdd 0 vdd iba ibb vr vg vg_b ok bias_gen
Xla iba iba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xlb ibb ibb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
.control
dc Vdd 1.05 1.40 0.0005

* rising level of the comparator and the supply at which its inputs are equal
let hv = v(vdd) / 2
let sg_r = v(xb.xcore.sg) - hv
let diff = v(xb.xcore.sdiv) - v(xb.xcore.sref)
meas dc supply_vdd when sg_r=0 cross=last
meas dc equal_vdd when diff=0 cross=last
let offset_mv = (supply_vdd - equal_vdd) * 1e3

* terms at 1.2 V, below the level, with the hysteresis sink on
let drop = v(xb.xcore.vdds) - v(xb.xcore.sdiv)
let nr = v(xb.xcore.nr)
meas dc drop_v find drop at=1.2
meas dc nr_v find nr at=1.2
meas dc sref_v find v(xb.xcore.sref) at=1.2
meas dc sbe_v find v(xb.xcore.sbe) at=1.2
meas dc switch_v find v(xb.xcore.vdds) at=1.2
let ratio = drop_v / nr_v
let supply_vdd_mv = supply_vdd * 1e3
echo "supply_vdd_mv = $&supply_vdd_mv"
echo "equal_vdd = $&equal_vdd"
echo "offset_mv = $&offset_mv"
echo "drop_v = $&drop_v"
echo "nr_v = $&nr_v"
echo "drop_ratio = $&ratio"
echo "sref_v = $&sref_v"
echo "sbe_v = $&sbe_v"
echo "switch_v = $&switch_v"
.endc
.end
