* sh_ota: PMOS-input current-mirror OTA with cascoded output branches

* Symmetrical current-mirror OTA. Each output is sunk by the current of
* one input device and sourced by 1.5 times that of the other, through an
* NMOS turn-around and a PMOS mirror, so both halves of the output branch carry
* signal. cmc sets a third of the sink current, which is the CMFB's handle on
* the output CM. vbp is the diode that takes the 20 uA reference. en high runs
* the OTA, enb is its complement.
.subckt sh_ota vdd vss inp inn outp outn cmc vbp en enb

* bias diode and cascode references
* xbd is 24 um, not 32, so every vbp mirror runs at 4/3 of the reference.
* The 40 MS/s reset needs that bandwidth at ss_cold, where a 1:1 copy left
* about 0.03% of the previous held value on C2.
xbd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad={0.29*24} as={0.29*24} pd={2*24.29} ps={2*24.29}
xbn1 nb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad={0.29*16} as={0.29*16} pd={2*16.29} ps={2*16.29}
xbn2 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad={0.29*2} as={0.29*2} pd={2*2.29} ps={2*2.29}
xbp1 vbpc nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad={0.29*2} as={0.29*2} pd={2*2.29} ps={2*2.29}
xbp2 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbc1 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad={0.29*16} as={0.29*16} pd={2*16.29} ps={2*16.29}
xbc2 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, 240 uA, and input pair
xt tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=288 l=1 ad={0.29*288} as={0.29*288} pd={2*288.29} ps={2*288.29}
xip xa inp tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad={0.29*120} as={0.29*120} pd={2*120.29} ps={2*120.29}
xin xb inn tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 ad={0.29*120} as={0.29*120} pd={2*120.29} ps={2*120.29}

* mirror inputs as flipped voltage followers
* A plain NMOS diode would hold the pair drains near 0.6 V, which leaves the
* pair in triode with its gates at 0.25 V. xca/xcb hold xa/xb near 0.2 V and
* move the mirror gates da/db instead. The 20 uA that xca/xcb need is taken
* back out of xa/xb by xka/xkb, so the mirrors copy the pair current alone.
xda xa da vss vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=0.37 ad={0.29*24.5} as={0.29*24.5} pd={2*24.79} ps={2*24.79}
xdb xb db vss vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=0.37 ad={0.29*24.5} as={0.29*24.5} pd={2*24.79} ps={2*24.79}
xca da vbnc xa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad={0.29*20} as={0.29*20} pd={2*(20+0.29)} ps={2*(20+0.29)}
xcb db vbnc xb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad={0.29*20} as={0.29*20} pd={2*(20+0.29)} ps={2*(20+0.29)}
xia da vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad={0.29*32} as={0.29*32} pd={2*32.29} ps={2*32.29}
xib db vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad={0.29*32} as={0.29*32} pd={2*32.29} ps={2*32.29}
xka xa nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad={0.29*4} as={0.29*4} pd={2*4.29} ps={2*4.29}
xkb xb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad={0.29*4} as={0.29*4} pd={2*4.29} ps={2*4.29}

* turn-around to the PMOS diodes, both sides cascoded
* The cascodes put the turn-around and the PMOS diodes at the same drain
* voltages as the output sinks and sources, so the 1.12x and 4/3 ratios hold at
* every corner and the CMFB has only small errors to correct.
xfa fa da vss vss sky130_fd_pr__nfet_01v8_lvt w=27.5 l=0.37 ad={0.29*27.5} as={0.29*27.5} pd={2*27.79} ps={2*27.79}
xfb fb db vss vss sky130_fd_pr__nfet_01v8_lvt w=27.5 l=0.37 ad={0.29*27.5} as={0.29*27.5} pd={2*27.79} ps={2*27.79}
xga pa vbnc fa vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.3 ad={0.29*36} as={0.29*36} pd={2*36.29} ps={2*36.29}
xgb pb vbnc fb vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.3 ad={0.29*36} as={0.29*36} pd={2*36.29} ps={2*36.29}
xpa ca pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=81 l=0.35 ad={0.29*81} as={0.29*81} pd={2*81.29} ps={2*81.29}
xpb cb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=81 l=0.35 ad={0.29*81} as={0.29*81} pd={2*81.29} ps={2*81.29}
xha pa vbpc ca vdd sky130_fd_pr__pfet_01v8_lvt w=75 l=0.5 ad={0.29*75} as={0.29*75} pd={2*75.29} ps={2*75.29}
xhb pb vbpc cb vdd sky130_fd_pr__pfet_01v8_lvt w=75 l=0.5 ad={0.29*75} as={0.29*75} pd={2*75.29} ps={2*75.29}

* output sinks, 1x the mirror inputs plus the CM sinks (about 65 uA nominal)
xsp sp da vss vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=0.37 ad={0.29*24.5} as={0.29*24.5} pd={2*24.79} ps={2*24.79}
xsn sn db vss vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=0.37 ad={0.29*24.5} as={0.29*24.5} pd={2*24.79} ps={2*24.79}
xcp sp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad={0.29*12} as={0.29*12} pd={2*12.29} ps={2*12.29}
xcn sn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad={0.29*12} as={0.29*12} pd={2*12.29} ps={2*12.29}
xkp outp vbnc sp vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.3 ad={0.29*48} as={0.29*48} pd={2*48.29} ps={2*48.29}
xkn outn vbnc sn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.3 ad={0.29*48} as={0.29*48} pd={2*48.29} ps={2*48.29}

* output sources, 4/3 of the PMOS diodes; outp takes the inn side
xup up pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=108 l=0.35 ad={0.29*108} as={0.29*108} pd={2*108.29} ps={2*108.29}
xun un pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=108 l=0.35 ad={0.29*108} as={0.29*108} pd={2*108.29} ps={2*108.29}
xqp outp vbpc up vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad={0.29*100} as={0.29*100} pd={2*100.29} ps={2*100.29}
xqn outn vbpc un vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad={0.29*100} as={0.29*100} pd={2*100.29} ps={2*100.29}

* output compensation, 400 fF each
* These pull the reset-phase crossover down at ff_hot, where the bias current
* and the capacitors' low corner both raise it.
xcop outp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcon outn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* power-down: PMOS gates and nodes up, NMOS gates and nodes down
xzu1 vbp en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzu2 vbpc en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzu3 up en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzu4 un en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzu5 pa en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzu6 pb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzu7 ca en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzu8 cb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzd1 nb enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzd2 vbnc enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzd3 tail enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzd4 da enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzd5 db enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzd10 xa enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzd11 xb enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzd12 fa enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzd13 fb enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzd6 sp enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzd7 sn enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xzd8 outp enb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzd9 outn enb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring
cw1 vbp vss 20f
cw2 tail vss 10f
cw3 da vss 5f
cw4 db vss 5f
cw5 outp vss 15f
cw6 outn vss 15f
cw7 vbnc vss 5f
cw8 vbpc vss 5f
cw9 pa vss 5f
cw11 xa vss 5f
cw12 xb vss 5f
cw10 pb vss 5f
.ends sh_ota
