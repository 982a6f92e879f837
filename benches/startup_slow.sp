* startup_slow: bias_ok on a 1 ms supply ramp with en high

.param tramp0=10u tslow=1m

Vs vdd_s 0 PWL(0 0 {tramp0} 0 {tramp0+tslow} {vdd})
Vd vdd_s vdut 0
Ren vdd_s en 1k
Xdut vdut 0 en iba ibb vr vg_a vg_b ok bias_gen

.subckt ib_load vdd ib
Xd ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cw ib 0 50f
.ends
Vma vdd_s vla 0
Xla vla iba ib_load
Xlb vdd_s ibb ib_load
Cok ok 0 5f

.save v(vdd_s) v(ok) i(Vma)

.control
set num_threads=1
tran 100n 1.1m 0 200n

* counted high above half its own supply plus 0.3 V, which a supply near zero never reaches
let okh = v(ok) - v(vdd_s) / 2 - 0.3
meas tran tok when okh=0 rise=1
meas tran vdd_ok find v(vdd_s) at=tok
let bias_ok_vdd_mv = vdd_ok * 1e3

* edges of bias_ok, which must be exactly one
let hi = okh gt 0
let n = length(hi)
let steps = abs(hi[1,n-1] - hi[0,n-2])
let bias_ok_edges = mean(steps) * length(steps)

* sink current when bias_ok rises, against its final value
let ia = i(Vma) * 1e6
meas tran ia_final avg ia from=1.09m to=1.1m
meas tran ia_ok find ia at=tok
let ib_at_ok_pct = 100 * ia_ok / ia_final

echo "bias_ok_vdd_mv = $&bias_ok_vdd_mv"
echo "bias_ok_edges = $&bias_ok_edges"
echo "ib_at_ok_pct = $&ib_at_ok_pct"
rusage time
.endc

.end
