* sh_ota: PMOS-input current-mirror OTA with cascoded outputs

* Each output is sunk by five times one input device's current through an
* NMOS mirror and sourced by a fixed cascoded PMOS current, so only one mirror
* pole sits in the signal path and the PMOS side can use long devices. cmc
* sets a small extra sink on each output, which is the CMFB's handle on the
* output CM. vbp is the diode that takes the 20 uA reference. en high runs
* the OTA, enb is its complement.
.subckt sh_ota vdd vss inp inn outp outn cmc vbp en enb
.param bmir=4 wpair=240 lpair=0.35 wmir=20 lmir=0.5 wcm=30 lcm=1 wsrc=680 lsrc=2 srcratio=15 wcasp=680 lcasp=1 wcasn=400 lcasn=0.5 wcomp=17 lrpc=60 lrnc=34 lrno=30

* bias diode, 20 uA
xbd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad={0.29*24} as={0.29*24} pd={2*24.29} ps={2*24.29}

* source and cascode references
* vbs comes from a narrow diode, so the output sources run at about 0.2 V of
* overdrive: their mismatch then weighs less against the input pair.
xbn1 nb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad={0.29*24} as={0.29*24} pd={2*24.29} ps={2*24.29}
xbn2 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad={0.29*4} as={0.29*4} pd={2*4.29} ps={2*4.29}
xbs1 vbs nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad={0.29*4} as={0.29*4} pd={2*4.29} ps={2*4.29}
xbs2 bs vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsrc/srcratio} l={lsrc} ad={0.29*wsrc/srcratio} as={0.29*wsrc/srcratio} pd={2*(wsrc/srcratio+0.29)} ps={2*(wsrc/srcratio+0.29)}
xbs3 vbs vbpc bs vdd sky130_fd_pr__pfet_01v8_lvt w={wcasp/srcratio} l={lcasp} ad={0.29*wcasp/srcratio} as={0.29*wcasp/srcratio} pd={2*(wcasp/srcratio+0.29)} ps={2*(wcasp/srcratio+0.29)}
xbp1 vbpc nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad={0.29*4} as={0.29*4} pd={2*4.29} ps={2*4.29}
xbp2 vbpc vbpc pc vdd sky130_fd_pr__pfet_01v8_lvt w={wcasp/srcratio} l={lcasp} ad={0.29*wcasp/srcratio} as={0.29*wcasp/srcratio} pd={2*(wcasp/srcratio+0.29)} ps={2*(wcasp/srcratio+0.29)}
xrpc vdd pc vss sky130_fd_pr__res_high_po w=1 l={lrpc}
xbc1 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad={0.29*24} as={0.29*24} pd={2*24.29} ps={2*24.29}
xbc2 vbnc vbnc nc vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad={0.29*20} as={0.29*20} pd={2*20.29} ps={2*20.29}
xrnc nc vss vss sky130_fd_pr__res_high_po w=1 l={lrnc}
xbo1 vbno vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad={0.29*24} as={0.29*24} pd={2*24.29} ps={2*24.29}
xbo2 vbno vbno no vss sky130_fd_pr__nfet_01v8 w={wcasn/20} l={lcasn} ad={0.29*wcasn/20} as={0.29*wcasn/20} pd={2*(wcasn/20+0.29)} ps={2*(wcasn/20+0.29)}
xrno no vss vss sky130_fd_pr__res_high_po w=1 l={lrno}

* tail, 120 uA, and input pair
xt tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=1 ad={0.29*144} as={0.29*144} pd={2*144.29} ps={2*144.29}
xip xa inp tail tail sky130_fd_pr__pfet_01v8_lvt w={wpair} l={lpair} ad={0.29*wpair} as={0.29*wpair} pd={2*(wpair+0.29)} ps={2*(wpair+0.29)}
xin xb inn tail tail sky130_fd_pr__pfet_01v8_lvt w={wpair} l={lpair} ad={0.29*wpair} as={0.29*wpair} pd={2*(wpair+0.29)} ps={2*(wpair+0.29)}

* catch device
* The output sources are fixed, so a pair cut off by a high input CM would
* leave the outputs high for good, since the reset ties them to the inputs.
* xgc takes the tail current into cmc once the inputs come within a threshold
* of vcatch (about 0.55 V), which turns the CM sinks hard on and pulls the CM
* back. It stays off in normal operation.
xkc vcatch vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad={0.29*24} as={0.29*24} pd={2*24.29} ps={2*24.29}
xrkc vcatch vss vss sky130_fd_pr__res_high_po w=1 l=75
xgc cmc vcatch tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad={0.29*10} as={0.29*10} pd={2*10.29} ps={2*10.29}

* mirror inputs as flipped voltage followers
* xca/xcb hold the pair drains near 0.2 V, so the pair stays in saturation,
* and move the mirror gates da/db. xia/xib feed the followers and xka/xkb
* take the same current back out of xa/xb, so xda/xdb carry the pair
* current alone.
xda xa da vss vss sky130_fd_pr__nfet_01v8 w={wmir} l={lmir} ad={0.29*wmir} as={0.29*wmir} pd={2*(wmir+0.29)} ps={2*(wmir+0.29)}
xdb xb db vss vss sky130_fd_pr__nfet_01v8 w={wmir} l={lmir} ad={0.29*wmir} as={0.29*wmir} pd={2*(wmir+0.29)} ps={2*(wmir+0.29)}
xca da vbnc xa vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad={0.29*10} as={0.29*10} pd={2*10.29} ps={2*10.29}
xcb db vbnc xb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad={0.29*10} as={0.29*10} pd={2*10.29} ps={2*10.29}
xia da vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad={0.29*12} as={0.29*12} pd={2*12.29} ps={2*12.29}
xib db vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad={0.29*12} as={0.29*12} pd={2*12.29} ps={2*12.29}
xka xa nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad={0.29*2} as={0.29*2} pd={2*2.29} ps={2*2.29}
xkb xb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad={0.29*2} as={0.29*2} pd={2*2.29} ps={2*2.29}

* output sinks, five times the mirror inputs, and the CM sinks
xsp sp da vss vss sky130_fd_pr__nfet_01v8 w={bmir*wmir} l={lmir} ad={0.29*bmir*wmir} as={0.29*bmir*wmir} pd={2*(bmir*wmir+0.29)} ps={2*(bmir*wmir+0.29)}
xsn sn db vss vss sky130_fd_pr__nfet_01v8 w={bmir*wmir} l={lmir} ad={0.29*bmir*wmir} as={0.29*bmir*wmir} pd={2*(bmir*wmir+0.29)} ps={2*(bmir*wmir+0.29)}
xcp sp cmc vss vss sky130_fd_pr__nfet_01v8 w={wcm} l={lcm} ad={0.29*wcm} as={0.29*wcm} pd={2*(wcm+0.29)} ps={2*(wcm+0.29)}
xcn sn cmc vss vss sky130_fd_pr__nfet_01v8 w={wcm} l={lcm} ad={0.29*wcm} as={0.29*wcm} pd={2*(wcm+0.29)} ps={2*(wcm+0.29)}
xkp outp vbno sp vss sky130_fd_pr__nfet_01v8 w={wcasn} l={lcasn} ad={0.29*wcasn} as={0.29*wcasn} pd={2*(wcasn+0.29)} ps={2*(wcasn+0.29)}
xkn outn vbno sn vss sky130_fd_pr__nfet_01v8 w={wcasn} l={lcasn} ad={0.29*wcasn} as={0.29*wcasn} pd={2*(wcasn+0.29)} ps={2*(wcasn+0.29)}

* output sources
xup up vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsrc} l={lsrc} ad={0.29*wsrc} as={0.29*wsrc} pd={2*(wsrc+0.29)} ps={2*(wsrc+0.29)}
xun un vbs vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wsrc} l={lsrc} ad={0.29*wsrc} as={0.29*wsrc} pd={2*(wsrc+0.29)} ps={2*(wsrc+0.29)}
xqp outp vbpc up vdd sky130_fd_pr__pfet_01v8_lvt w={wcasp} l={lcasp} ad={0.29*wcasp} as={0.29*wcasp} pd={2*(wcasp+0.29)} ps={2*(wcasp+0.29)}
xqn outn vbpc un vdd sky130_fd_pr__pfet_01v8_lvt w={wcasp} l={lcasp} ad={0.29*wcasp} as={0.29*wcasp} pd={2*(wcasp+0.29)} ps={2*(wcasp+0.29)}

* output compensation
xcop outp vss sky130_fd_pr__cap_mim_m3_1 w={wcomp} l={wcomp}
xcon outn vss sky130_fd_pr__cap_mim_m3_1 w={wcomp} l={wcomp}

* power-down: PMOS gates and nodes up, NMOS gates and nodes down
xzu1 vbp en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzu2 vbpc en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzu3 up en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzu4 un en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzu6 bs en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzu5 vbs en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzd1 nb enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzd2 vbnc enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzd3 tail enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzd4 da enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzd5 db enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzd6 sp enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzd7 sn enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzd8 outp enb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzd9 outn enb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzd10 xa enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzd11 xb enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzd12 vbno enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wiring
cw1 vbp vss 20f
cw2 tail vss 10f
cw3 da vss 5f
cw4 db vss 5f
cw5 outp vss 15f
cw6 outn vss 15f
cw7 vbnc vss 5f
cw8 vbpc vss 5f
cw9 vbs vss 5f
cw10 vbno vss 5f
cw11 xa vss 5f
cw12 xb vss 5f
.ends sh_ota
