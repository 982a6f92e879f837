* channel_tail: the channel bench with the held value read through both holds

vsup vdd 0 {vdd}
vch vdd vdd1 0

* bias and references as bias_gen gives them
* ib: a 20 uA sink of high output impedance. vr: 0.33 V behind the buffer's
* output impedance (150 ohm at low frequency, a peak near 1.1 kohm at 8 MHz
* with the 8 pF on the pin). vg: the Thevenin equivalent of the 60 kohm
* ladder at 0.185 vdd, with 1.8 pF on the pin.
iib ib 0 20u
rib ib 0 10meg
vrsrc vrs 0 0.33
rvr1 vrs vrm 150
lvr vrm vr 42u
rvr2 vrm vr 940
cvr vr 0 8p
vgsrc vgs 0 {0.185*vdd}
rvg vgs vg 9.05k
cvg vg 0 1.8p

* full-scale differential step at 110 ns, 100 ohm per side
vinp sp 0 pwl(0 0.05 110n 0.05 110.1n 0.45)
vinn sn 0 pwl(0 0.45 110n 0.45 110.1n 0.05)
rsp sp inp 100
rsn sn inn 100

* phases, 100 ps edges through 50 ohm; the clock stops in the hold that
* starts at 332.4 ns, which gives the settled value of the same channel
vp1 dp1 0 pwl(0 {vdd} 32n {vdd} 32.1n 0 70n 0 70.1n {vdd} 82n {vdd} 82.1n 0 120n 0 120.1n {vdd} 132n {vdd} 132.1n 0 170n 0 170.1n {vdd} 182n {vdd} 182.1n 0 220n 0 220.1n {vdd} 232n {vdd} 232.1n 0 270n 0 270.1n {vdd} 282n {vdd} 282.1n 0 320n 0 320.1n {vdd} 332n {vdd} 332.1n 0)
vp1e dp1e 0 pwl(0 {vdd} 31.8n {vdd} 31.9n 0 70n 0 70.1n {vdd} 81.8n {vdd} 81.9n 0 120n 0 120.1n {vdd} 131.8n {vdd} 131.9n 0 170n 0 170.1n {vdd} 181.8n {vdd} 181.9n 0 220n 0 220.1n {vdd} 231.8n {vdd} 231.9n 0 270n 0 270.1n {vdd} 281.8n {vdd} 281.9n 0 320n 0 320.1n {vdd} 331.8n {vdd} 331.9n 0)
vp2 dp2 0 pwl(0 0 32.4n 0 32.5n {vdd} 69.5n {vdd} 69.6n 0 82.4n 0 82.5n {vdd} 119.5n {vdd} 119.6n 0 132.4n 0 132.5n {vdd} 169.5n {vdd} 169.6n 0 182.4n 0 182.5n {vdd} 219.5n {vdd} 219.6n 0 232.4n 0 232.5n {vdd} 269.5n {vdd} 269.6n 0 282.4n 0 282.5n {vdd} 319.5n {vdd} 319.6n 0 332.4n 0 332.5n {vdd})
vs1 ds1 0 pwl(0 {vdd} 19.5n {vdd} 19.6n 0 32.4n 0 32.5n {vdd} 69.5n {vdd} 69.6n 0 82.4n 0 82.5n {vdd} 119.5n {vdd} 119.6n 0 132.4n 0 132.5n {vdd} 169.5n {vdd} 169.6n 0 182.4n 0 182.5n {vdd} 219.5n {vdd} 219.6n 0 232.4n 0 232.5n {vdd} 269.5n {vdd} 269.6n 0 282.4n 0 282.5n {vdd} 319.5n {vdd} 319.6n 0 332.4n 0 332.5n {vdd})
rp1 dp1 phi1 50
rp1e dp1e phi1e 50
rp2 dp2 phi2 50
rs1 ds1 s1 50
vrun drun 0 pwl(0 0 2n 0 2.1n {vdd})
rrun drun run 50

xdut vdd1 0 inp inn outp outn vr vg ib phi1 phi1e phi2 s1 run sh_channel

* next-stage load
xlp outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xln outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

.control
set num_threads=1
save v(outp) v(outn) i(vch) v(vr) v(vg) v(ib)
tran 0.05n 600n
let vd = v(outp)-v(outn)
let vc = (v(outp)+v(outn))/2

* first held value after the step against the settled held value
meas tran rst1 find vd at=131.7n
meas tran hld1 find vd at=169.4n
meas tran rst2 find vd at=331.7n
meas tran hld2 find vd at=599n
meas tran hcm find vc at=169.4n
meas tran rcm find vc at=131.7n
let held_first = hld1-rst1
let held_final = hld2-rst2
let err = 100*(held_first-held_final)/held_final
let held_mv = 1000*held_first
let final_mv = 1000*held_final
echo "held_first_mv = $&held_mv"
echo "held_final_mv = $&final_mv"
echo "settling_error_pct = $&err"
echo "hold_cm_v = $&hcm"
echo "reset_cm_v = $&rcm"

* supply current and references
meas tran ich avg i(vch) from=70n to=320n
meas tran vrm avg v(vr) from=70n to=320n
meas tran vgm avg v(vg) from=70n to=320n
meas tran vib avg v(ib) from=70n to=320n
let channel_ua = 1e6*ich
echo "channel_current_ua = $&channel_ua"
echo "vr_v = $&vrm"
echo "vg_v = $&vgm"
echo "ib_pin_v = $&vib"
* held value through the first hold and the long hold
meas tran vd_140 find vd at=140n
meas tran vc_140 find vc at=140n
meas tran vd_150 find vd at=150n
meas tran vc_150 find vc at=150n
meas tran vd_160 find vd at=160n
meas tran vc_160 find vc at=160n
meas tran vd_169p4 find vd at=169.4n
meas tran vc_169p4 find vc at=169.4n
meas tran vd_340 find vd at=340n
meas tran vc_340 find vc at=340n
meas tran vd_360 find vd at=360n
meas tran vc_360 find vc at=360n
meas tran vd_400 find vd at=400n
meas tran vc_400 find vc at=400n
meas tran vd_450 find vd at=450n
meas tran vc_450 find vc at=450n
meas tran vd_500 find vd at=500n
meas tran vc_500 find vc at=500n
meas tran vd_550 find vd at=550n
meas tran vc_550 find vc at=550n
meas tran vd_599 find vd at=599n
meas tran vc_599 find vc at=599n
set wr_singlescale
set wr_vecnames
wrdata channel_tail.dat vd vc v(vr) v(vg) v(ib)
rusage time
.endc
.end
