* sh_channel: cross-coupled offset-compensated reset-opamp sample-and-hold

.subckt sh_channel vdd vss inp inn outp outn vr vg ib phi1 phi1e phi2 s1 run

* run inverter
xiv1 runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiv2 runb run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias cut
* A transmission gate, because vbp sits between 0.5 and 0.95 V over corners,
* where neither device alone conducts at every corner.
xibn ib run vbp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibp ib runb vbp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bias_gen leaves the pin open in power-down, so it is pulled up to the
* level of vbp. A pull-down put the supply across the cut, whose leakage
* was 0.9 uA a channel at ff_hot on the drawn channel.
xibd ib run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference cuts and pull-downs
xvr1 vr run vrl vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xvr2 vrl runb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvg1 vg run vgl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvg2 vgl runb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input resistors, 2 kOhm
xrp inp vxp vss sky130_fd_pr__res_high_po w=2 l=11.1
xrn inn vxn vss sky130_fd_pr__res_high_po w=2 l=11.1

* S1
xs1p vxp s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad={0.29*24} as={0.29*24} pd={2*24.29} ps={2*24.29}
xs1n vxn s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad={0.29*24} as={0.29*24} pd={2*24.29} ps={2*24.29}

* sampling capacitors and their switches
xc1p vxp ap sky130_fd_pr__cap_mim_m3_1 w=19.15 l=19.15
xc1n vxn an sky130_fd_pr__cap_mim_m3_1 w=19.15 l=19.15
xsrp ap phi1e vrl vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad={0.29*12} as={0.29*12} pd={2*12.29} ps={2*12.29}
xsrn an phi1e vrl vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad={0.29*12} as={0.29*12} pd={2*12.29} ps={2*12.29}
xsap ap phi2 vgp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad={0.29*6} as={0.29*6} pd={2*6.29} ps={2*6.29}
xsan an phi2 vgn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad={0.29*6} as={0.29*6} pd={2*6.29} ps={2*6.29}

* cross-coupled capacitors
xc2p bp vgp sky130_fd_pr__cap_mim_m3_1 w=19.15 l=19.15
xc2n bn vgn sky130_fd_pr__cap_mim_m3_1 w=19.15 l=19.15
* The reset-phase C2 switches are narrow on purpose: their resistance puts a
* zero in the virtual-ground load and buys about 3 degrees at ff_hot.
xsbp1 bp phi1 vgn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad={0.29*3} as={0.29*3} pd={2*3.29} ps={2*3.29}
xsbn1 bn phi1 vgp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad={0.29*3} as={0.29*3} pd={2*3.29} ps={2*3.29}
xsbp2 bp phi2 vxn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad={0.29*6} as={0.29*6} pd={2*6.29} ps={2*6.29}
xsbn2 bn phi2 vxp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad={0.29*6} as={0.29*6} pd={2*6.29} ps={2*6.29}

* hold capacitors and reset switches
xc3p vgp outp sky130_fd_pr__cap_mim_m3_1 w=19.15 l=19.15
xc3n vgn outn sky130_fd_pr__cap_mim_m3_1 w=19.15 l=19.15
xsop outp phi1 vgp vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad={0.29*32} as={0.29*32} pd={2*32.29} ps={2*32.29}
xson outn phi1 vgn vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad={0.29*32} as={0.29*32} pd={2*32.29} ps={2*32.29}

* amplifier; vgp is the inverting input for outp
xota vdd vss vgn vgp outp outn cmc vbp run runb sh_ota
xcm vdd vss vgp vgn vgl cmc cms vbp phi1 phi2 run runb sh_cmfb

* wiring and MIM bottom plates
cw1 vxp vss 30f
cw2 vxn vss 30f
cw3 ap vss 20f
cw4 an vss 20f
cw5 bp vss 20f
cw6 bn vss 20f
cw7 vgp vss 15f
cw8 vgn vss 15f
cw9 vrl vss 30f
cw10 vgl vss 10f
cw11 vbp vss 20f
.ends sh_channel
