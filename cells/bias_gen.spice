* bias_gen: constant-gm bias, start-up, power-down, bias_ok, references vr, vg_a and vg_b

.subckt bias_gen vdd vss en ib_a ib_b vr vg_a vg_b bias_ok
xcore vdd vss en ib_a ib_b vr vr vg_a vg_b bias_ok bias_gen_core
.ends bias_gen

* The Vr buffer senses its output on its own pin (vr_sense), so that a bench
* can break the buffer's loop there.
.subckt bias_gen_core vdd vss en ib_a ib_b vr vr_sense vg_a vg_b bias_ok

* enable buffers
xmen1n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmen1p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmen2n en_i en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmen2p en_i en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* switched analog supply
* Every analog pmos sits on vdda, so power-down leaves only this hvt header
* across the supply and every analog node can go to vss. At 40 um the two
* Vg ladders' current lifted the diode-pair detector's level by 8 mV at ss
* with low passives.
xmhdr vdda en_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=46 l=0.15 ad=13.34 as=13.34 pd=92.58 ps=92.58
xmhdrpd vdda en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* beta-multiplier core, 10 uA a branch
* n2 is four times n1 and both run near moderate inversion, which keeps the
* current's temperature slope close to ptat; the pmos cascode on p2 holds its
* drain still as vdd moves.
xmcp1 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcp2 pc vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcpc vbn vbp pc vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmcbp vcn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 ad=0.93 as=0.93 pd=6.98 ps=6.98
xmcbn vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcnc vbp vcn nc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcn2 nc vbn nr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrcore nr vss vss sky130_fd_pr__res_high_po w=1 l=13.2

* power-down clamps on the core
xmpdp vbp en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpdc pc en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpdn vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdcn vcn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpdnc nc en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpdoa oa en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpdob ob en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* channel bias sinks, 2x core
xmouta oa vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmcasa ib_a vcn oa vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmoutb ob vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmcasb ib_b vcn ob vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* current detector
* A resistor from vdd, not a current copy, pulls x up, so at a low supply,
* where every device is subthreshold, x stays high until the core's nmos side
* carries real current.
xrxfix vdd x vss sky130_fd_pr__res_high_po w=0.35 l=250
xmxcpy x vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmxpd x en_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmxin xn x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmxip xn x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* start-up
* Injects into vbp only while x says the core is down and en is high, so it
* is off (static CMOS, no bias) once the core runs.
xmsp1 s1 xn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsp2 s en_b s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsn1 s xn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsn2 s en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsinj vbp s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* supply headroom detector
* hd falls once vdd exceeds a pmos diode drop plus an nmos gate drop, both
* near threshold, which tracks what the channels' input pair and switches need.
xmgd g g vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgs g vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhp hd vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.8 l=2 ad=0.23 as=0.23 pd=2.18 ps=2.18
xmhn hd g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhpd hd en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgpd g en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmhin h hd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmhip h hd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* switch replica: an lvt nmos with its source on vr and its gate on vdda
* hs falls once the replica, like a channel switch, has about 0.2 V of
* overdrive; at ff this, not the diode pair, sets the threshold.
xmsw hs vdda vr vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsp hs vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.8 l=2 ad=0.23 as=0.23 pd=2.18 ps=2.18
xmspd hs en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsin hsn hs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsip hsn hs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* supply detector
* sg rises once vdd minus a ptat drop exceeds 0.87 of a pnp's VBE. The sum
* is a bandgap voltage, so neither the poly nor the mos corner moves it by
* more than a few percent. bias_ok waits for it because the held value moves
* with the supply.
* The detector senses vdd through its own switch, not vdda, because the
* header's drop differs by up to 70 mV between corners. The switch is wide
* because its own drop adds to the threshold.
xmssw vdds en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ptat drop, half the core current through 15 core resistors
* These are unit copies of xrcore, so the drop tracks nr including the
* contact resistance. One long resistor of the same value left a 30 mV
* temperature slope in the threshold.
* The drop multiplies the mismatch of nr (about 2.2 mV sigma) by 8, and
* that sets the threshold's mismatch, about 22 mV sigma. 15 units keep its
* mean plus three sigma near 1.22 V at fast corners, below the 1.25 V
* minimum supply, and leave the threshold flat from 0 to 70 C.
xrst1 vdds st1 vss sky130_fd_pr__res_high_po w=1 l=13.2
xrst2 st1 st2 vss sky130_fd_pr__res_high_po w=1 l=13.2
xrst3 st2 st3 vss sky130_fd_pr__res_high_po w=1 l=13.2
xrst4 st3 st4 vss sky130_fd_pr__res_high_po w=1 l=13.2
xrst5 st4 st5 vss sky130_fd_pr__res_high_po w=1 l=13.2
xrst6 st5 st6 vss sky130_fd_pr__res_high_po w=1 l=13.2
xrst7 st6 st7 vss sky130_fd_pr__res_high_po w=1 l=13.2
xrst8 st7 st8 vss sky130_fd_pr__res_high_po w=1 l=13.2
xrst9 st8 st9 vss sky130_fd_pr__res_high_po w=1 l=13.2
xrst10 st9 st10 vss sky130_fd_pr__res_high_po w=1 l=13.2
xrst11 st10 st11 vss sky130_fd_pr__res_high_po w=1 l=13.2
xrst12 st11 st12 vss sky130_fd_pr__res_high_po w=1 l=13.2
xrst13 st12 st13 vss sky130_fd_pr__res_high_po w=1 l=13.2
xrst14 st13 st14 vss sky130_fd_pr__res_high_po w=1 l=13.2
xrst15 st14 sdiv vss sky130_fd_pr__res_high_po w=1 l=13.2

* half replica of xmcn2 and xrcore, so half the core current at any corner
xmsj sdiv vbn sjs vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrsj1 sjs sj1 vss sky130_fd_pr__res_high_po w=1 l=13.2
xrsj2 sj1 vss vss sky130_fd_pr__res_high_po w=1 l=13.2

* hysteresis, 25 to 35 mV
* About 5% of the ptat sink, switched in while sg reads bad.
xmsh1 sdiv vbn shm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsh2 shm sbad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference, 0.87 VBE
* The pnp is fed from vdds, not from a core mirror, so sref is already near
* its value while vdda is too low for the core. xrsf sets about 5 uA in the
* pnp at the threshold. The divider is high_po, not xhigh_po, because
* the kit's xhigh_po voltage coefficient turns negative at large voltages
* and gave the whole sampler's operating point a false solution there.
xrsf vdds sbe vss sky130_fd_pr__res_high_po w=0.35 l=45
xqsr vss vss sbe sky130_fd_pr__pnp_05v5_W0p68L0p68
xrsb1 sbe sref vss sky130_fd_pr__res_high_po w=0.35 l=36
xrsb2 sref vss vss sky130_fd_pr__res_high_po w=0.35 l=240

* comparator
xmst stail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsi1 sd1 sref stail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsi2 sc1 sdiv stail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsl1 sd1 sd1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsl2 sc1 sd1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, sc2 high when sdiv wins
* sref drives the diode side, so a good reading needs xmsi2 to pull sc1 down
* against the mirror.
xms2p sc2 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.8 l=2 ad=0.23 as=0.23 pd=2.18 ps=2.18
xms2n sc2 sc1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverters
xmsbn sbad sc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsbp sbad sc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* sg is a NAND with en_i, so that it sits at vdd in power-down and the
* bias_ok stack below it is held at vss.
xmsgn2 sg en_i sgm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsgn sgm sbad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsgp sg sbad vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsgp2 sg en_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* power-down clamps
xmsrpd sref en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmstpd stail en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsd1pd sd1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsc1pd sc1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsc2pd sc2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* supply slew detector
* While vdd still rises, the held value still moves with it, so bias_ok also
* waits until vdd rises slower than about 0.05 V/us. The ramp current of xcr
* flows in the diode xmrd, and its copy pulls rg low against a 0.1 uA
* source. After a ramp the diode current dies away as 1/t, which takes about
* 0.7 us. Once bias_ok is high the bias_ok logic ignores rg, so supply
* ripple in operation can never drop bias_ok.
* xmrc keeps rd near vss when the supply collapses. Otherwise the capacitor
* keeps about 0.5 V, which holds rd below the diode's threshold on the next
* ramp until vdd nears 1.2 V, and the detector reads good through most of
* it. The lvt diodes conduct from a lower rd.
xcr vdd rd sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xmrd rd rd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrm rg rd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrc vss vss rd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrr rg vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrdpd rd en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrgpd rg en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias_ok logic
xmgp1 z xn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmgp2 z h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmgp3 z hsn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmgp4 z sg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmgp5 z rg zq vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmgp6 zq bias_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmgn1 z xn zm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmgn2 zm h zm2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmgn3 zm2 hsn zm3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmgn4 zm3 sg zm5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmgn6 zm5 rg zm4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmgn7 zm5 bias_ok zm4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmgn6pd zm5 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* glitch filter: z falls through a 1 uA core copy against 35 fF
* While vr settles after en, the switch replica reads bad for 5 to 100 ns
* after the other detectors already read good. z must stay low for 15 to 85
* ns before the Schmitt trigger takes it, so that window gives no edge. The
* capacitor goes to vdd, not vss, so that z follows a supply ramp and never
* reads good before its pull-ups can conduct.
xmgn5 zm4 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgn5pd zm4 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcz z vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* schmitt inverter, so a slow supply ramp gives one clean edge
* In power-down the feedback pmos alone would leave tp one threshold above vss.
xmtp1 tp z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmtp2 ok1 z tp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmtp3 tp ok1 vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtn1 tn z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtn2 ok1 z tn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtn3 tn ok1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtppd tp en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer
xmb1n ok2 ok1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb1p ok2 ok1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmb2n bias_ok ok2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmb2p bias_ok ok2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* vg ladders, one a channel
* Each channel's CMFB follows its Vg through the hold, and a shared Vg
* would carry the kick of one channel's track start into the other's hold.
xrl2a vdda vg_a vss sky130_fd_pr__res_high_po w=1 l=147.7
xrl1a vg_a vss vss sky130_fd_pr__res_high_po w=1 l=33.6
xmvgpda vg_a en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcvga vg_a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrl2b vdda vg_b vss sky130_fd_pr__res_high_po w=1 l=147.7
xrl1b vg_b vss vss sky130_fd_pr__res_high_po w=1 l=33.6
xmvgpdb vg_b en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcvgb vg_b vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vr reference: a small share of vdd plus a larger share of an nmos gate drop
* The gate drop is high where the supply corner is low (ss) and low where it
* is high (ff), so the sum holds vr near 0.33 V across corners and supply.
xmqp vq vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqn vq vq vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmqpd vq en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrra vdda vrref vss sky130_fd_pr__res_high_po w=0.35 l=333
xrrb vq vrref vss sky130_fd_pr__res_high_po w=0.35 l=78
xrrc vrref vss vss sky130_fd_pr__res_high_po w=0.35 l=54.5

* vr buffer: two-stage miller amplifier in unity gain
* A follower output stage would need its gate above the input pair's drain
* range at 0.33 V, so the output is a common-source nmos with a pmos source.
xmot ot vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmoi1 od vr_sense ot ot sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoi2 og vrref ot ot sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmol1 od od vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmol2 og od vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2n vr og vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmo2p vr vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrz og cz vss sky130_fd_pr__res_high_po w=1 l=6
xccomp cz vr sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcvr vr vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* power-down clamps on the buffer
xmotpd ot en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmodpd od en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmogpd og en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmvrpd vr en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw1 vbp vss 20f
cw2 vbn vss 30f
cw3 nr vss 3f
cw4 x vss 3f
cw5 s vss 3f
cw6 hd vss 3f
cw7 g vss 2f
cw27 hs vss 3f
cw28 sdiv vss 5f
cw33 sbe vss 3f
cw29 sref vss 3f
cw30 sc1 vss 3f
cw31 sc2 vss 3f
cw32 sg vss 3f
cw21 pc vss 3f
cw23 nc vss 3f
cw24 vcn vss 30f
cw25 oa vss 3f
cw26 ob vss 3f
cw22 vdda vss 50f
cw8 vrref vss 5f
cw9 vq vss 5f
cw10 og vss 5f
cw20 cz vss 2f
cw11 ot vss 3f
cw12 od vss 3f
cw13 en_b vss 5f
cw14 en_i vss 5f
cw15 bias_ok vss 10f
cw16 vr vss 50f
cw17 vg_a vss 50f
cw34 vg_b vss 50f
cw18 ib_a vss 30f
cw19 ib_b vss 30f

.ends bias_gen_core
