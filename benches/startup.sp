* startup: bias_gen from enable and from supply ramps of 0.1 and 10 us

.param ten=1u tramp0=0.2u tfast=0.1u tslow=10u fclk=20e6 tload=10.2u

* Three copies run side by side in one transient: (a) en rising at ten with
* vdd steady, (b) vdd ramp in tfast with en tied to it, (c) the same in tslow.

* case a: en through a kit buffer
Vsa vdd_a 0 {vdd}
Vda vdd_a vdut_a 0
Vbufa vdd_a vbuf_a 0
Ven en_src 0 PULSE(0 {vdd} {ten} 100p 100p 1 2)
Ren en_src en_in 100
Xbuf en_in 0 0 vbuf_a vbuf_a en_a sky130_fd_sc_hd__buf_2
Xa vdut_a 0 en_a iba ibb_a vr_a vg_a vgb_a ok_a bias_gen

* case b: fast supply ramp
Vsb vdd_b 0 PWL(0 0 {tramp0} 0 {tramp0+tfast} {vdd})
Vdb vdd_b vdut_b 0
Renb vdd_b en_b 1k
Xb vdut_b 0 en_b ibb iba_b vr_b vg_b vgb_b ok_b bias_gen

* case c: slow supply ramp
Vsc vdd_c 0 PWL(0 0 {tramp0} 0 {tramp0+tslow} {vdd})
Vdc vdd_c vdut_c 0
Renc vdd_c en_c 1k
Xc vdut_c 0 en_c ibc iba_c vr_c vg_c vgb_c ok_c bias_gen

* channel ib pins: diode-connected pmos at each sink
.subckt ib_load vdd ib
Xd ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cw ib 0 50f
.ends
Vma vdd_a vla 0
Xla vla iba ib_load
Xla2 vdd_a ibb_a ib_load
Vmb vdd_b vlb 0
Xlb vlb ibb ib_load
Xlb2 vdd_b iba_b ib_load
Vmc vdd_c vlc 0
Xlc vlc ibc ib_load
Xlc2 vdd_c iba_c ib_load

* switched reference loads, two channels interleaved at 20 MHz each
* They start at tload, late in the run, to keep the run short; ib does not see them.
* C1 of one half moves between vss and vr, and a 40 fF cmfb capacitor between vss and vg.
.subckt ref_load vr vg ck ckb
Xs1 vr ck top 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xs2 top ckb 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xc1 top 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
Xs3 vg ck gtop 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xs4 gtop ckb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xc2 gtop 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
.ends
Vck1 ck1s 0 PULSE(0 {vdd} {tload+2n} 200p 200p {0.5/fclk-0.6n} {1/fclk})
Vck1b ck1bs 0 PULSE({vdd} 0 {tload+2n} 200p 200p {0.5/fclk+0.2n} {1/fclk})
Vck2 ck2s 0 PULSE(0 {vdd} {tload+2n+0.5/fclk} 200p 200p {0.5/fclk-0.6n} {1/fclk})
Vck2b ck2bs 0 PULSE({vdd} 0 {tload+2n+0.5/fclk} 200p 200p {0.5/fclk+0.2n} {1/fclk})
Rck1 ck1s ck1 200
Rck1b ck1bs ck1b 200
Rck2 ck2s ck2 200
Rck2b ck2bs ck2b 200
Xra1 vr_a vg_a ck1 ck1b ref_load
Xra2 vr_a vgb_a ck2 ck2b ref_load

Cok_a ok_a 0 5f
Cok_b ok_b 0 5f
Cok_c ok_c 0 5f

.save i(Vda) i(Vma) i(Vmb) i(Vmc) v(en_a) v(vdd_a) v(vdd_b) v(vdd_c)
+ v(vr_a) v(vg_a) v(ok_a) v(ok_b) v(ok_c)

.control
set num_threads=1
tran 0.5n 11.5u 0 2n

let vdd_final = v(vdd_c)[length(v(vdd_c)) - 1]

* sink currents into the channels' ib pins, uA
let ia = i(Vma) * 1e6
let ibr = i(Vmb) * 1e6
let ic = i(Vmc) * 1e6
meas tran ia_final avg ia from=11.3u to=11.5u
meas tran ib_final avg ibr from=11.3u to=11.5u
meas tran ic_final avg ic from=11.3u to=11.5u
let ea = abs(ia - ia_final) / ia_final
let eb = abs(ibr - ib_final) / ib_final
let ec = abs(ic - ic_final) / ic_final

* reference instants
let half = vdd_final / 2
meas tran t0_a when v(en_a)=half rise=1
let v99 = 0.99 * vdd_final
meas tran t0_b when v(vdd_b)=v99 rise=1
meas tran t0_c when v(vdd_c)=v99 rise=1

* last instant outside 1%
* A current already within 1% when its reference instant passes counts 0,
* so each time is clamped at zero and time_ns is never negative.
meas tran ts_a when ea=0.01 cross=last
meas tran ts_b when eb=0.01 cross=last
meas tran ts_c when ec=0.01 cross=last
let time_en_ns = (ts_a - t0_a) * 1e9
let time_ramp_fast_ns = (ts_b - t0_b) * 1e9
let time_ramp_slow_ns = (ts_c - t0_c) * 1e9
if time_en_ns < 0
  let time_en_ns = 0
end
if time_ramp_fast_ns < 0
  let time_ramp_fast_ns = 0
end
if time_ramp_slow_ns < 0
  let time_ramp_slow_ns = 0
end
let time_ns = time_en_ns
if time_ramp_fast_ns > time_ns
  let time_ns = time_ramp_fast_ns
end
if time_ramp_slow_ns > time_ns
  let time_ns = time_ramp_slow_ns
end

* references and supply current
* vr and vg at the end of a track, where the channels sample them
meas tran vr_v find v(vr_a) at=11.4515u
meas tran vg_v find v(vg_a) at=11.4515u
let vr_mv = vr_v * 1e3
let vg_mv = vg_v * 1e3
let ib_ua = ia_final
let idut = i(Vda) * 1e6
meas tran current_ua avg idut from=11u to=11.5u
meas tran pd_current_ua avg idut from=0.5u to=0.95u

* bias_ok
* counted high above half its own supply plus 0.3 V, which a supply near zero never reaches
let oka = v(ok_a) - v(vdd_a) / 2 - 0.3
let okb = v(ok_b) - v(vdd_b) / 2 - 0.3
let okc = v(ok_c) - v(vdd_c) / 2 - 0.3
meas tran tok_a when oka=0 rise=1
meas tran tok_b when okb=0 rise=1
meas tran tok_c when okc=0 rise=1
meas tran vdd_ok_fast find v(vdd_b) at=tok_b
meas tran vdd_ok find v(vdd_c) at=tok_c
let bias_ok_vdd_fast_mv = vdd_ok_fast * 1e3
let bias_ok_vdd_mv = vdd_ok * 1e3
let early_en = ts_a - tok_a
let early = early_en
if ts_b - tok_b > early
  let early = ts_b - tok_b
end
if ts_c - tok_c > early
  let early = ts_c - tok_c
end

* edges of bias_ok, which must be exactly one in each case
let n = length(oka)
let hia = oka gt 0
let steps = abs(hia[1,n-1] - hia[0,n-2])
let bias_ok_edges_en = mean(steps) * length(steps)
let hib = okb gt 0
let steps = abs(hib[1,n-1] - hib[0,n-2])
let bias_ok_edges_fast = mean(steps) * length(steps)
let hic = okc gt 0
let steps = abs(hic[1,n-1] - hic[0,n-2])
let bias_ok_edges_slow = mean(steps) * length(steps)

echo "time_ns = $&time_ns"
echo "time_en_ns = $&time_en_ns"
echo "time_ramp_fast_ns = $&time_ramp_fast_ns"
echo "time_ramp_slow_ns = $&time_ramp_slow_ns"
echo "ib_ua = $&ib_ua"
echo "vr_mv = $&vr_mv"
echo "vg_mv = $&vg_mv"
echo "current_ua = $&current_ua"
echo "pd_current_ua = $&pd_current_ua"
echo "bias_ok_vdd_fast_mv = $&bias_ok_vdd_fast_mv"
echo "bias_ok_vdd_mv = $&bias_ok_vdd_mv"
echo "bias_ok_edges_en = $&bias_ok_edges_en"
echo "bias_ok_edges_fast = $&bias_ok_edges_fast"
echo "bias_ok_edges_slow = $&bias_ok_edges_slow"
* On the slow ramp ib keeps following vdd by a few percent after bias_ok
* rises, so the worst case is usually (c); (a) alone is printed as well.
if early > 0
  let bias_ok_early_ns = early * 1e9
  echo "bias_ok_early_ns = $&bias_ok_early_ns"
end
if early_en > 0
  let bias_ok_early_en_ns = early_en * 1e9
  echo "bias_ok_early_en_ns = $&bias_ok_early_en_ns"
end
rusage time
.endc

.end
