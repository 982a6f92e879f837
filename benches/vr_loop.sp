vr_loop: loop gain of the Vr buffer with the channels' switched C1 load
* bias_gen_core is no listed cell, so its file is included here.
.include cells/bias_gen.spice
.include benches/include/loads.spice

* Each copy is a whole bias_gen_core with the buffer's loop broken at its
* sense pin: a 1 GH choke carries the operating point from vr and a 1 F
* capacitor the test signal. The sense pin is a bare gate, so the break
* loads nothing. Vr drives the top level's pin wiring and the Vr switches of
* two real channels, with their phases held at the track level (C1 of both
* halves of both channels on vr), with channel A in track and B in hold, or
* with both in hold.

.subckt vr_probe vdd inj vro phi1_a phi2_a phi1_b phi2_b
xbias vdd 0 vdd iba ibb vro fb vg_a vg_b ok bias_gen_core
lfb vro fb 1e9
cfb inj fb 1

* top-level wiring of the reference and bias nets
cwvr vro 0 40f
cwvg_a vg_a 0 40f
cwvg_b vg_b 0 40f
cwiba iba 0 20f
cwibb ibb 0 20f
cwok ok 0 10f

* input at its common mode through the source resistance
vip ip 0 0.25
vin in 0 0.25
rsp ip inp 100
rsn in inn 100
cwinp inp 0 30f
cwinn inn 0 30f

* channels
xcha vdd 0 inp inn outap outan vro vg_a iba phi1_a phi1_a phi2_a phi2_a vdd sh_channel
xchb vdd 0 inp inn outbp outbn vro vg_b ibb phi1_b phi1_b phi2_b phi2_b vdd sh_channel
xload outap outan outbp outbn 0 next_stage
.ends vr_probe

vsup vdd 0 {vdd}
vtrack tr 0 {vdd}
vhold ho 0 0

* both channels in track, channel A alone, neither
xboth vdd iboth vboth tr ho tr ho vr_probe
xone vdd ione vone tr ho ho tr vr_probe
xnone vdd inone vnone ho tr ho tr vr_probe
vinjb iboth 0 dc 0 ac 1
vinjo ione 0 dc 0 ac 1
vinjn inone 0 dc 0 ac 1

.control
set num_threads=1
op
let vr_mv = v(vboth) * 1e3
echo "vr_track_mv = $&vr_mv"

ac dec 40 1k 10g
let mag_both = db(-v(vboth) / v(xboth.fb))
let phase_both = 180 / pi * cph(-v(vboth) / v(xboth.fb))
let mag_one = db(-v(vone) / v(xone.fb))
let phase_one = 180 / pi * cph(-v(vone) / v(xone.fb))
let mag_none = db(-v(vnone) / v(xnone.fb))
let phase_none = 180 / pi * cph(-v(vnone) / v(xnone.fb))
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata vr_loop.dat mag_both phase_both mag_one phase_one mag_none phase_none
rusage time
.endc
.end
