* sh_cmfb: switched-capacitor CMFB on the virtual grounds

* cms follows the virtual-ground CM through csp/csn. The refresh capacitors are
* emptied against vgref in reset and laid across the sense capacitors in hold,
* which walks the sense charge to zero without a DC path on the virtual grounds.
.subckt sh_cmfb vdd vss vgp vgn vgref cmc cms vbp phi1 phi2 en enb

* sense capacitors, about 50 fF
xcsp vgp cms sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn vgn cms sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* refresh capacitors
xcrp rpl rpr sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrn rnl rnr sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xr1 rpl phi1 vgref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2 rpr phi1 vgref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr3 rnl phi1 vgref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr4 rnr phi1 vgref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr5 rpl phi2 vgp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr6 rpr phi2 cms vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr7 rnl phi2 vgn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr8 rnr phi2 cms vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* error amplifier, 52 uA tail
* The reference side drains into a flipped voltage follower (xm1, xmc). xmc
* matches the OTA's sink cascodes, so xc sits at the level of the OTA's sink
* drains and xm1 is a copy of the CM sinks at a sixth of their width. The OTA
* feeds the CM sink current it needs into cmc, and xm2 takes out xmb's current
* and half the tail, so the pair balances where cmc holds the OTA's outputs.
xt ct vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad={0.29*64} as={0.29*64} pd={2*64.29} ps={2*64.29}
xs vss cms ct vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad={0.29*16} as={0.29*16} pd={2*16.29} ps={2*16.29}
xr xc vgref ct vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad={0.29*16} as={0.29*16} pd={2*16.29} ps={2*16.29}
xm1 xc cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc cmc vbx xc vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.3 ad={0.29*5.5} as={0.29*5.5} pd={2*5.79} ps={2*5.79}
xmb cmc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad={0.29*8} as={0.29*8} pd={2*8.29} ps={2*8.29}
xm2 xc nf vss vss sky130_fd_pr__nfet_01v8_lvt w=4.15 l=1 ad={0.29*4.15} as={0.29*4.15} pd={2*4.44} ps={2*4.44}

* local biases, 6.5 uA each
xf1 nf vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad={0.29*8} as={0.29*8} pd={2*8.29} ps={2*8.29}
xf2 nf nf vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx1 vbx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad={0.29*8} as={0.29*8} pd={2*8.29} ps={2*8.29}
xx2 vbx vbx vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.9 ad=0.15 as=0.15 pd=1.58 ps=1.58

* power-down
xz1 cmc enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xz2 cms enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xz3 ct enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xz4 nf enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xz6 vbx enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xz5 xc enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wiring
cw1 cms vss 3f
cw2 cmc vss 5f
cw4 ct vss 3f
cw5 xc vss 3f
.ends sh_cmfb
