loop: OTA and CMFB loop gains of the channel in hold and in reset

* Each probe is the channel network with its loop broken at the virtual
* grounds: a 1 GH choke carries the operating point and a 1 F capacitor the
* test signal, so the OTA and the CMFB sense see the injected node and the
* network returns to nvp/nvn. In hold the chokes to outp-vhs/outn-vhs set the
* operating point that the reset would leave, with the outputs vhs+-swing
* above the virtual grounds, and vanish in AC. The OTA's input capacitance is
* on the driven side, so the network side misses about 0.1 pF a side, which
* raises the feedback factor a little and errs towards less margin.

.param vgnom={0.185*vdd} vrnom=0.33 vincm=0.25
.param vhs={2*vgnom-vrnom+vincm} swing=0

.subckt probe vdd vss vr vg ib phi1 phi1e phi2 s1 injp injn outp outn cmc nvp nvn dp dn vhsp vhsn
* inputs at their CM through the source and R
vip ip vss {vincm}
vin in vss {vincm}
rsp ip inp 100
rsn in inn 100
xrp inp vxp vss sky130_fd_pr__res_high_po w=2 l=11.1
xrn inn vxn vss sky130_fd_pr__res_high_po w=2 l=11.1
xs1p vxp s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad={0.29*24} as={0.29*24} pd={2*24.29} ps={2*24.29}
xs1n vxn s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad={0.29*24} as={0.29*24} pd={2*24.29} ps={2*24.29}
xc1p vxp ap sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xc1n vxn an sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xsrp ap phi1e vr vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad={0.29*12} as={0.29*12} pd={2*12.29} ps={2*12.29}
xsrn an phi1e vr vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad={0.29*12} as={0.29*12} pd={2*12.29} ps={2*12.29}
xsap ap phi2 nvp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad={0.29*6} as={0.29*6} pd={2*6.29} ps={2*6.29}
xsan an phi2 nvn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad={0.29*6} as={0.29*6} pd={2*6.29} ps={2*6.29}
xc2p bp nvp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xc2n bn nvn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xsbp1 bp phi1 nvn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad={0.29*3} as={0.29*3} pd={2*3.29} ps={2*3.29}
xsbn1 bn phi1 nvp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad={0.29*3} as={0.29*3} pd={2*3.29} ps={2*3.29}
xsbp2 bp phi2 vxn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad={0.29*6} as={0.29*6} pd={2*6.29} ps={2*6.29}
xsbn2 bn phi2 vxp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad={0.29*6} as={0.29*6} pd={2*6.29} ps={2*6.29}
xc3p nvp outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xc3n nvn outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xsop outp phi1 nvp vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad={0.29*32} as={0.29*32} pd={2*32.29} ps={2*32.29}
xson outn phi1 nvn vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad={0.29*32} as={0.29*32} pd={2*32.29} ps={2*32.29}
cw1 vxp vss 30f
cw2 vxn vss 30f
cw3 ap vss 20f
cw4 an vss 20f
cw5 bp vss 20f
cw6 bn vss 20f
cw7 nvp vss 15f
cw8 nvn vss 15f
cw9 vbp vss 20f

* next-stage load
xlp outp vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xln outn vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* amplifier and CMFB on the driven side of the break
xota vdd vss dn dp outp outn cmc vbp vdd vss sh_ota
xcm vdd vss dp dn vg cmc cms vbp phi1 phi2 vdd vss sh_cmfb
vib vbp ib 0

* break
lbp nvp dp 1e9
lbn nvn dn 1e9
cip injp dp 1
cin injn dn 1
lcp cms dp 1e9
lcn cms dn 1e9
lhp dp vhsp 1e9
lhn dn vhsn 1e9
.ends probe

* supply and bias
* Three bias_gen copies give the five OTAs their own 20 uA sinks; the first
* also makes vr and vg.
vsup vdd 0 {vdd}
xbias1 vdd 0 vdd ib1 ib3 vr vg vg1b ok1 bias_gen
xbias2 vdd 0 vdd ib2 ib4 vr2 vg2 vg2b ok2 bias_gen
xbias3 vdd 0 vdd ib5 ib6 vr3 vg3 vg3b ok3 bias_gen
xib6 ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad={0.29*32} as={0.29*32} pd={2*32.29} ps={2*32.29}
vdd1 vdd vddh 0

* hold, differential
xhd vddh 0 vr vg ib1 0 0 vdd vdd ihdp ihdn hdop hdon hdcmc hdnvp hdnvn hddp hddn hdsp hdsn probe
vhdp ihdp 0 dc 0 ac 0.5
vhdn ihdn 0 dc 0 ac 0.5 180
vhdsp hdop hdsp {vhs+swing}
vhdsn hdon hdsn {vhs-swing}

* hold, common mode
xhc vdd 0 vr vg ib2 0 0 vdd vdd ihcp ihcn hcop hcon hccmc hcnvp hcnvn hcdp hcdn hcsp hcsn probe
vhcp ihcp 0 dc 0 ac 1
vhcn ihcn 0 dc 0 ac 1
vhcsp hcop hcsp {vhs}
vhcsn hcon hcsn {vhs}

* reset, differential; the hold chokes sit on the outputs, which the reset
* switches already tie to the virtual grounds
xrd vdd 0 vr vg ib3 vdd vdd 0 0 irdp irdn rdop rdon rdcmc rdnvp rdnvn rddp rddn rdop rdon probe
vrdp irdp 0 dc 0 ac 0.5
vrdn irdn 0 dc 0 ac 0.5 180

* reset, common mode
xrc vdd 0 vr vg ib4 vdd vdd 0 0 ircp ircn rcop rcon rccmc rcnvp rcnvn rcdp rcdn rcop rcon probe
vrcp ircp 0 dc 0 ac 1
vrcn ircn 0 dc 0 ac 1

* transconductance: outputs held at the hold CM, cmc from the hold probe
xgm vdd 0 gip gin goutp goutn hdcmc gvbp vdd 0 sh_ota
vgib gvbp ib5 0
vgip gip 0 dc {vgnom} ac 0.5
vgin gin 0 dc {vgnom} ac 0.5 180
vgop goutp 0 {vgnom+vhs}
vgon goutn 0 {vgnom+vhs}

.nodeset v(xhd.xota.tail)=0.8 v(xgm.tail)=0.8 v(rdop)={vgnom} v(rdon)={vgnom} v(rcop)={vgnom} v(rcon)={vgnom} v(hddp)={vgnom} v(hddn)={vgnom} v(hcdp)={vgnom} v(hcdn)={vgnom}

.control
set num_threads=1

* operating point and loop gains at the hold CM
op
let iua = i(vdd1)*1e6
set r_iua = "$&iua"
print v(hdop) v(hdon) v(hddp) v(hddn) v(hdcmc) v(xhd.xota.vbpc) v(xhd.xota.vbnc) v(xhd.xota.sp) v(xhd.xota.up) v(xhd.xota.tail) v(xhd.xota.da) v(xhd.vbp)
print v(rdop) v(rdon) v(rdcmc) v(xrd.xota.sp) v(xrd.xota.tail)
ac dec 20 1k 10g
let thd = -(v(hdnvp)-v(hdnvn))/(v(hddp)-v(hddn))
let thc = -(v(hcnvp)+v(hcnvn))/(v(hcdp)+v(hcdn))
let trd = -(v(rdnvp)-v(rdnvn))/(v(rddp)-v(rddn))
let trc = -(v(rcnvp)+v(rcnvn))/(v(rcdp)+v(rcdn))
let ard = db((v(rdop)-v(rdon))/(v(rddn)-v(rddp)))
let gmv = mag(i(vgop))/0.5
let mhd = db(thd)
let mhc = db(thc)
let mrd = db(trd)
let mrc = db(trc)
let phd = 180/pi*cph(thd)
let phc = 180/pi*cph(thc)
let prd = 180/pi*cph(trd)
let prc = 180/pi*cph(trc)
meas ac fhd when mhd=0 fall=1
meas ac fhc when mhc=0 fall=1
meas ac frd when mrd=0 fall=1
meas ac frc when mrc=0 fall=1
meas ac pmhd find phd at=fhd
meas ac pmhc find phc at=fhc
meas ac pmrd find prd at=frd
meas ac pmrc find prc at=frc
meas ac ar find ard at=1k
meas ac gm find gmv at=1k
meas ac t0hd find mhd at=1k
meas ac t0hc find mhc at=1k
meas ac t0rd find mrd at=1k
meas ac t0rc find mrc at=1k
let pm_dm_h = 180+pmhd
set r_pm_dm_h = "$&pm_dm_h"
let pm_dm_r = 180+pmrd
set r_pm_dm_r = "$&pm_dm_r"
let pm_cm_h = 180+pmhc
set r_pm_cm_h = "$&pm_cm_h"
let pm_cm_r = 180+pmrc
set r_pm_cm_r = "$&pm_cm_r"
let ar = ar
set r_ar = "$&ar"
let gmms = gm*1000
set r_gmms = "$&gmms"
let fuhd = fhd/1e6
set r_fuhd = "$&fuhd"
let furd = frd/1e6
set r_furd = "$&furd"
let fuhc = fhc/1e6
set r_fuhc = "$&fuhc"
let furc = frc/1e6
set r_furc = "$&furc"

* hold gain over the output swing
set r_gain_hold = 1e9

alterparam swing=-0.2
reset
ac dec 20 1k 10g
let a = (v(hdop)-v(hdon))/(v(hddn)-v(hddp))
let adb = db(a)
meas ac ah find adb at=1k
echo "hold_gain_minus_0p2_v_db = $&ah"
if ah < $r_gain_hold
  set r_gain_hold = "$&ah"
end

alterparam swing=-0.1
reset
ac dec 20 1k 10g
let a = (v(hdop)-v(hdon))/(v(hddn)-v(hddp))
let adb = db(a)
meas ac ah find adb at=1k
echo "hold_gain_minus_0p1_v_db = $&ah"
if ah < $r_gain_hold
  set r_gain_hold = "$&ah"
end

alterparam swing=0
reset
ac dec 20 1k 10g
let a = (v(hdop)-v(hdon))/(v(hddn)-v(hddp))
let adb = db(a)
meas ac ah find adb at=1k
echo "hold_gain_zero_v_db = $&ah"
if ah < $r_gain_hold
  set r_gain_hold = "$&ah"
end

alterparam swing=0.1
reset
ac dec 20 1k 10g
let a = (v(hdop)-v(hdon))/(v(hddn)-v(hddp))
let adb = db(a)
meas ac ah find adb at=1k
echo "hold_gain_plus_0p1_v_db = $&ah"
if ah < $r_gain_hold
  set r_gain_hold = "$&ah"
end

alterparam swing=0.2
reset
ac dec 20 1k 10g
let a = (v(hdop)-v(hdon))/(v(hddn)-v(hddp))
let adb = db(a)
meas ac ah find adb at=1k
echo "hold_gain_plus_0p2_v_db = $&ah"
if ah < $r_gain_hold
  set r_gain_hold = "$&ah"
end

let pm_dm = min($r_pm_dm_h, $r_pm_dm_r)
let pm_cm = min($r_pm_cm_h, $r_pm_cm_r)
echo "dm_phase_margin_deg = $&pm_dm"
echo "cm_phase_margin_deg = $&pm_cm"
echo "dm_phase_margin_hold_deg = $r_pm_dm_h"
echo "dm_phase_margin_reset_deg = $r_pm_dm_r"
echo "cm_phase_margin_hold_deg = $r_pm_cm_h"
echo "cm_phase_margin_reset_deg = $r_pm_cm_r"
echo "hold_gain_db = $r_gain_hold"
echo "reset_gain_db = $r_ar"
echo "gm_ms = $r_gmms"
echo "ota_current_ua = $r_iua"
echo "dm_crossover_hold_mhz = $r_fuhd"
echo "dm_crossover_reset_mhz = $r_furd"
echo "cm_crossover_hold_mhz = $r_fuhc"
echo "cm_crossover_reset_mhz = $r_furc"
rusage time
.endc
.end
