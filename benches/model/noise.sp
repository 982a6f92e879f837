* model noise: output noise of one channel in hold and one in reset, and a poly resistor alone
.include benches/include/loads.spice

* sh_channel_open is the channel's own netlist with its virtual grounds and
* CMFB sense node brought out as pins, written by the model bench.
.include @channel_open

* Chokes carry the operating point of the nodes that only capacitors hold in
* operation, and vanish above a few kHz. In hold they set each output vhs
* above its virtual ground, as the reset leaves it.
.param vgnom={0.185*vdd} vrnom=0.33 vincm=0.25
.param vhs={2*vgnom-vrnom+vincm}

* supply and bias
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd ib_h ib_r vr vg vg_r bias_ok bias_gen

* channel in hold
Vhp hsp 0 dc {vincm} ac 1
Vhn hsn 0 {vincm}
Rhp hsp hinp 100
Rhn hsn hinn 100
Xhold vdd 0 hinp hinn houtp houtn vr vg ib_h 0 0 vdd vdd vdd hvgp hvgn hcms sh_channel_open
Lhp hvgp hsetp 1e9
Lhn hvgn hsetn 1e9
Vhsetp houtp hsetp {vhs}
Vhsetn houtn hsetn {vhs}
Lhcp hcms hvgp 1e9
Lhcn hcms hvgn 1e9

* channel in reset
Vrp rsp 0 dc {vincm} ac 1
Vrn rsn 0 {vincm}
Rrp rsp rinp 100
Rrn rsn rinn 100
Xreset vdd 0 rinp rinn routp routn vr vg_r ib_r vdd vdd 0 0 vdd rvgp rvgn rcms sh_channel_open
Lrcp rcms rvgp 1e9
Lrcn rcms rvgn 1e9

Xload houtp houtn routp routn 0 next_stage

* poly resistor alone, as the channel's input resistors, fed 1 uA
Ipoly 0 poly dc 1u ac 1
Xpoly poly 0 0 sky130_fd_pr__res_high_po w=2 l=11.1

.control
op
let poly_ohm = v(poly) / 1u
echo "poly_ohm = $&poly_ohm"
noise v(houtp,houtn) Vhp dec 20 @fstart @fstop
let hold_rms = noise2.onoise_total
echo "hold_rms = $&hold_rms"
noise v(routp,routn) Vrp dec 20 @fstart @fstop
let reset_rms = noise4.onoise_total
echo "reset_rms = $&reset_rms"
noise v(poly) Ipoly lin 1 1k 1k
let poly_density = noise5.onoise_spectrum
echo "poly_density = $&poly_density"
rusage time
.endc
.end
