* supply_level: bias_ok on a 1 ms supply ramp to {vdd} with en high, on up to 1.45 V and back down

* The supply stops at {vdd} for 20 us, where the bench reads whether bias_ok
* has risen, then rises on to 1.45 V at the same slope, so that the rising
* level is read in every mismatch sample, also where it lies above {vdd}.
* It then falls to 1.0 V at the same slope for the falling level.
.param tramp0=10u tslow=1m tflat=20u vtop=1.45 vlow=1.0
.param ttop={tramp0 + tslow + tflat + tslow * (vtop - vdd) / vdd}
.param tlow={ttop + tslow * (vtop - vlow) / vdd}

Vs vdd_s 0 PWL(0 0 {tramp0} 0 {tramp0+tslow} {vdd} {tramp0+tslow+tflat} {vdd} {ttop} {vtop} {tlow} {vlow})
Ren vdd_s en 1k
Xdut vdd_s 0 en ib_a ib_b vr vg_a vg_b ok bias_gen

* loads as in sampler_core: the channels' bias diodes and the wiring
Xda ib_a ib_a vdd_s vdd_s sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad={0.29*24} as={0.29*24} pd={2*24.29} ps={2*24.29}
Xdb ib_b ib_b vdd_s vdd_s sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad={0.29*24} as={0.29*24} pd={2*24.29} ps={2*24.29}
Cw_ib_a ib_a 0 20f
Cw_ib_b ib_b 0 20f
Cw_vr vr 0 40f
Cw_vg_a vg_a 0 40f
Cw_vg_b vg_b 0 40f
Cw_ok ok 0 10f

.save v(vdd_s) v(ok)

.control
set num_threads=1
* the record ends at tlow, 1.55 ms at a 1.25 V top
tran 100n 1.55m 0 200n

* high above half its own supply plus 0.3 V, which a supply near zero never reaches
let okh = v(ok) - v(vdd_s) / 2 - 0.3
meas tran tok when okh=0 rise=1
meas tran vdd_ok find v(vdd_s) at=tok
meas tran toff when okh=0 fall=last
meas tran vdd_off find v(vdd_s) at=toff

* bias_ok at the end of the flat top (tramp0 + tslow + tflat), 1 where it is still low
meas tran ok_flat find okh at=1.03m
let bias_ok_low = ok_flat lt 0

* edges of bias_ok over the whole record, two where it rises once and falls once
let hi = okh gt 0
let n = length(hi)
let steps = abs(hi[1,n-1] - hi[0,n-2])
let bias_ok_edges = mean(steps) * length(steps)

let bias_ok_vdd_mv = vdd_ok * 1e3
let bias_ok_fall_mv = vdd_off * 1e3
let hysteresis_mv = bias_ok_vdd_mv - bias_ok_fall_mv
echo "bias_ok_low = $&bias_ok_low"
echo "bias_ok_vdd_mv = $&bias_ok_vdd_mv"
echo "bias_ok_fall_mv = $&bias_ok_fall_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "bias_ok_edges = $&bias_ok_edges"
rusage time
.endc

.end
