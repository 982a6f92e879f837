# Cells

One block a file, hand-written SPICE on the SKY130 kit. Every MOSFET carries its junction areas, and each cell has small capacitors for its estimated wiring. The leaf cells that sign-off lists are sh_ota, sh_cmfb, sh_channel and bias_gen, and the kit logic cells, which are simulated from their extracted layouts (junction areas and cell wiring). phase_gen, sampler_core, biaxial_sampler.spice (the top level) and controller.spice (the controller's d_cosim wrapper) are included by the decks, because a listed phase_gen would get the kit's plain SPICE for its cells.

sampler_core holds both channels with the clock buffer, bias_gen, the two phase_gen instances and their wiring. The top level adds the clock gate, the enable buffer and the controller around it. The channel-pair benches (offset, feedthrough and the model's transient) put a select flip-flop in place of the controller around the same sampler_core, so the sampling delays that the model takes come from the product's own clock wiring.

## sh_channel, sh_ota and sh_cmfb

Each channel (sh_channel) is the cross-coupled, offset-compensated reset-opamp sample-and-hold of "1.2-V, 10-bit, 60-360 MS/s time-interleaved pipelined analog-to-digital converter in 0.18 um CMOS with minimised supply headroom" (Sin, U and Martins), section 3.1, built around one sh_ota and one sh_cmfb. Per half, the input reaches vx through a 2 kOhm res_high_po resistor (2 um wide). In track and reset (phi1) C1 samples vx against Vr, the OTA output is shorted to its own virtual ground, and C2 sits between the two virtual grounds and stores the OTA offset. The Vr switch opens first, on phi1e, and sets the sampling instant. In hold (phi2) S1 grounds vx, C1 joins the virtual ground and its charge moves to C3, while C2 now hangs from the other half's vx and cancels the residue that S1 and R leave there. C1 = C2 = C3 = 0.5 pF of cap_mim_m3_1 per half, and every switch is an nfet_01v8_lvt whose channel stays below 0.45 V while it conducts.

The held value is the output difference at the end of hold minus the one at the reset level, and equals the input difference at the sampling instant, less a gain error of about 3/A_hold. On the drawn channel it also carries an offset that both channels share, 13.0 mV on average at tt in the offset bench (held_a_mv, clean-clone CI run on commit 26114c7). The hold CM is 3 Vg - Vr + Vin,cm, so Vg = 0.185 VDD and Vr = 0.33 V put it near mid-supply. We kept Vg at 0.25 V (no CM-injection capacitor).

| Pin | Function |
|---|---|
| vdd, vss | supply |
| inp, inn | shared differential input, through R to vx |
| outp, outn | held outputs, each loaded by 0.5 pF of MIM |
| vr, vg | references (vr shared by both channels, vg the channel's own), cut by series switches and grounded on the channel side when idle |
| ib | bias input; bias_gen sinks 20 uA out of it into a PMOS diode |
| phi1, phi1e, phi2, s1 | track and reset, early track (sampling edge), hold, S1 gate |
| run | high runs the channel |

With run low the channel is idle. Its phi1 switches and S1 are closed, its own copies of vr and vg are cut and pulled to vss, ib is cut by a transmission gate, and the OTA and CMFB pull every gate and internal node to a rail. The input then sees R plus S1 to ground on each side.

### OTA and CMFB

sh_ota is a symmetrical current-mirror OTA with a pfet_01v8_lvt input pair (80/0.35 each, 120 uA tail at tt). Each mirror input is a flipped voltage follower, which keeps the pair drains near 0.2 V so that the pair stays in saturation with its gates at 0.25 V. The outputs are sunk by twice one input current through a cascoded NMOS sink and sourced by three times the other through a cascoded NMOS turn-around and cascoded PMOS mirror. About 65 uA of each sink is set by cmc, which is the CMFB's control. Each output also carries 400 fF of MIM for reset-phase margin at ff_hot. The bias diode (xbd, 24 um) takes the 20 uA from bias_gen, so every vbp mirror runs at 4/3 of it. A 32 um diode with a 90 uA tail left the reset 8 time constants at ss_cold and about 0.2% of reset memory in the held value (doc/failures/sh-ota-reset-memory.md).

sh_cmfb senses the virtual-ground CM through two 50 fF MIM capacitors. Two more 50 fF capacitors are emptied against Vg in reset and laid across the sense capacitors in hold, which walks the sense charge to zero without a DC path on the virtual grounds. The error amplifier is a PMOS pair (sense against Vg) whose reference side drains into a flipped voltage follower that makes cmc.

### Results

The figures of every bench at every corner are in doc/datasheet.md, generated from the sign-off run. The loop bench breaks the loop at the virtual grounds with 1 GH chokes and 1 F injection capacitors, with every switch tied to its phase, and the hold operating point set by chokes to the outputs. The channel bench (a design bench that sign-off does not run) drives one channel at 40 MS/s with 100 ps phase edges, a full-scale step and a 9 MHz sine, and takes the settled value by stopping the clock in the hold four samples after the step.

### Open items

- The DC gain is about 41 to 46 dB in hold against 60 dB, and 26 to 33 dB at the reset level against 40 dB. The PMOS output side cannot get the output resistance it needs in about 0.4 V of headroom at 1.25 V, and the output sinks are in triode at the reset level. Settling against the settled value of the same channel is unaffected, but the gain error (about 3/A_hold) moves with the supply, which shows on a slow supply ramp (runs/attempts/hold_gain-1.md to -3.md).
- The hold CM is well below mid-supply at tt and the slow corners and above it at ff_hot. The CMFB's fast path has a gain of about 2, which is what the CM phase margin allows, so the virtual grounds sit 20 to 50 mV off Vg and the hold CM moves three times as much.
- The channel-to-channel offset is several times the row (runs/attempts/offset_mismatch-1.md to -3.md, doc/failures/offset-follower-leak.md). The third attempt, an OTA whose outputs are sunk by an NMOS mirror and sourced by fixed cascoded PMOS sources, with C3 = 1.5 C1, cut it to 3.3 mV at three sigma but lost loop margin and CM settling. Its cells and a device-by-device split of the offset are kept in runs/attempts/offset_mismatch-3/ and its note.
- The drawn channel (layout/) draws every mirror in its reference's finger width, because the lvt models' current density depends on the finger width (doc/failures/sh-channel-layout-wiring.md).
- An idle channel draws about 1.3 uA at ff_hot, mostly through the lvt PMOS output cascodes.

## bias_gen

bias_gen is a beta-multiplier (constant-gm) core of 10 uA a branch, with cascoded NMOS sinks that take 20 uA each out of the channels' ib pins. The core runs on a local rail (vdda) behind one hvt header, so power-down opens the header, pulls vdda and every analog node to vss, and leaves only the header's and the logic's leakage. A static start-up injector pulls vbp down while the current detector says the core is off, and it is off once the core runs. Vr comes from a two-stage Miller buffer, and each channel's Vg from a decoupled ladder of its own. The cell itself is bias_gen_core, whose Vr buffer senses its output on a pin of its own (vr_sense), and bias_gen ties that pin to vr. The vr_loop bench breaks the buffer's loop there.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.25 to 1.45 V |
| en | input | vdd-level logic from a kit buffer, low is power-down |
| ib_a, ib_b | output | Sink 20 uA at tt out of a channel's diode-connected PMOS; high impedance in power-down |
| vr | output | About 0.33 V from a buffer, 8 pF of MIM on the pin |
| vg_a, vg_b | output | 0.185 vdd for channels A and B, each from its own 60 kohm ladder with 1.8 pF of MIM on the pin |
| bias_ok | output | Rail-to-rail logic, high when the bias is up and the supply is usable, low in power-down |

### Operation

The core's n2 is four times n1 and both sit near moderate inversion, so the current rises with temperature and falls with the resistor corner (about -22% at ss_cold and +35% at ff_hot against tt). A PMOS cascode on p2 and NMOS cascodes on n2 and on the two sinks, biased from a small diode (vcn), keep the current within about 3% from 1.25 to 1.45 V.

Vr is the sum of a small share of vdd and a larger share of an NMOS gate drop (vq), taken by a resistor network at the buffer's input. The gate drop is high at the slow corner, where the supply is low, and low at the fast corner, so Vr stays near 0.33 V at every corner with a slope of about 0.1 V/V. The buffer's output is a common-source NMOS with a PMOS source and 8 pF on the pin. Its impedance is about 150 ohm at 10 kHz and peaks near 1.1 kohm at 8 MHz. The switched C1 load pulls vr down by about 18 mV at the start of each track, and the buffer restores it within the track, so the value at the end of a track sits a few mV above the buffer's DC level. We trimmed the network for the end-of-track value with both channels at 40 MS/s.

bias_ok is the AND of five detectors, through a Schmitt trigger and a buffer:

| Detector | High (good) when | Role |
|---|---|---|
| Current | A copy of the core's NMOS current (5 uA) beats a resistor from vdd, about half the final current | keeps bias_ok low before the core runs |
| Diode pair | vdd exceeds one PMOS diode drop plus one NMOS gate drop | headroom of the input pair |
| Switch replica | An lvt NMOS with its source on vr and its gate on vdda passes 1 uA, about 0.2 V of overdrive | headroom of the channel switches, and Vr settled after en |
| Supply | vdd minus a PTAT drop (7.5 times the core's drop across its resistor) exceeds 0.87 of a pnp's VBE | sets the threshold at every corner |
| Supply slew | vdd rises slower than about 0.05 V/us (ignored once bias_ok is high) | holds valid back until a supply ramp has ended |

The held value moves with the supply, because the OTA's hold gain rises with headroom, so bias_ok must wait until the supply is close to its working range and not only until the bias can run. The supply detector compares two nodes on vdds, a copy of vdd behind a small PMOS switch (vdd rather than vdda, because the header's drop differs by up to 70 mV between corners). sdiv is vdds less a PTAT drop: half the core current, taken by a half replica of n2 and its resistor, flows through 15 unit copies of the core resistor, so the drop is 7.5 times nr (the core's drop across its resistor) at any resistor corner. sref is 0.87 of the VBE of a pnp_05v5_W0p68L0p68, fed from vdds through a resistor. The threshold is then 0.87 (VBE + 8.6 nr), a bandgap sum, which moves only with the spread of nr itself (about 8% between ss and ff) and is flat from 0 to 70 C. The resistor copies must stay units, because one long resistor of the same value has a smaller share of contact resistance and leaves a 30 mV temperature slope. A small extra sink on sdiv is on while the comparator reads low, so bias_ok falls 25 to 35 mV below the supply at which it rose.

The drop also multiplies the mismatch of nr, which comes from the core's NMOS pair and PMOS mirror (2.2 mV sigma), by about eight. The level therefore spreads by about 22 mV (one sigma), and the drop's length is set so that the mean plus three sigma stays below the 1.25 V minimum supply at every corner. A 17-unit drop put the level 21 mV under 1.25 V at ff and 70 C, and 4 of 20 mismatch samples never raised bias_ok on a slow ramp (doc/failures/bias-ok-level-mismatch.md). Where the diode pair sets the level (ss and sf with low passives at 0 C) its spread is about 10 mV. sref drives the diode side of the comparator and sdiv the output side, so a "good" reading needs sdiv's device to pull the output down against the mirror. A second stage and two inverters make the output rail to rail.

The four detectors feed a NAND whose output z falls through a 1 uA core copy against 35 fF, so every detector must read good for 15 to 85 ns before the Schmitt trigger follows. After en, vr rises, overshoots and settles, and the switch replica reads good on the way up and bad during the overshoot. Without the delay bias_ok gives three edges there at most corners. The capacitor goes to vdd, so z follows a supply ramp instead of holding bias_ok high before the pull-ups can conduct.

The current detector's pull-up is a resistor, not a current copy, so below about 0.8 V, where every device is subthreshold, it still reads the core as off and bias_ok stays low.

The held value moves with the supply, because the OTA's hold gain (42 to 46 dB) follows the headroom. On the wake bench's 10 us ramp the supply detector trips near 1.2 V, well before the ramp ends, and with it alone the first valid sample read 1.54% off its settled value at ff_hot and 0.27% at tt. The supply slew detector keeps bias_ok low while the supply still rises. A 2 pF MIM capacitor from vdd feeds a diode-connected lvt NMOS (rd), whose copy pulls rg low against a 0.1 uA PMOS source from the core, so rg reads bad while vdd rises faster than about 0.05 V/us. An lvt clamp from rd to vss empties the capacitor when the supply collapses, because the charge that rd's junctions would leave on it kept the detector blind on the next ramp until vdd neared 1.2 V (doc/failures/slew-detector-after-collapse.md). When the ramp stops, the diode current dies away as 1/t, and rg reads good 0.4 to 1.1 us after the end of a 10 us ramp and 0.8 to 1.6 us after a 0.1 us ramp (startup bench, all four corners). With en rising on a steady supply the capacitor carries no current, so the wake-up from en is unchanged. Once bias_ok is high the bias_ok logic ignores rg, so supply ripple in operation can never drop bias_ok. On a ramp much slower than 10 us (the 1 ms ramp of startup_slow) the slew is below the detector's threshold, and the first valid sample still comes near the supply detector's threshold.

### Power-down

With en low the header and the supply detector's own switch are off, vdda and every analog node are pulled to vss, vr and vg are grounded, the sinks' gates sit at vss (so ib_a and ib_b float up to the channels' own pull-ups), and bias_ok is low. The startup bench reads the supply current from a transient with en low.

### Results

Figures from benches/startup.sp (startup) and benches/startup_slow.sp (startup_slow), run by `python3 runs/crossed/crossed.py run --bench startup --bench startup_slow` on commit 873ea5f, schematic. The level over mismatch comes from benches/supply_level.sp (supply_level), 20 samples at 1.25 V, 0 and 70 C, by `signoff sim runs/crossed/sampler.toml supply_level --corner C --at vdd=1.25 --samples 20` on commit f4a0080, whose supply detector is the same (the ff_hot rows read the same on 873ea5f).

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Sink current ib_a (uA) | 19.65 | 15.30 | 18.63 | 26.62 |
| Start-up after en (ns) | 113 | 300 | 139 | 98 |
| Start-up after 0.1 us ramp (ns) | 96 | 148 | 128 | 71 |
| Start-up after 10 us ramp (ns) | 0 | 0 | 0 | 0 |
| Vr at the end of a track, both channels at 40 MS/s (mV) | 329.3 | 326.6 | 317.9 | 334.0 |
| Vr unloaded, 1.25 and 1.45 V (mV) | 314 / 334 | 321 / 341 | 313 / 333 | 314 / 332 |
| Vg at the end of a track (mV) | 249.9 | 228.4 | 229.5 | 269.1 |
| Supply current, enabled (uA) | 206 | 163 | 181 | 268 |
| Supply current, power-down (uA) | 0.0007 | 0.00003 | 0.0011 | 0.073 |
| bias_ok level, 1 ms ramp (mV) | 1128 | 1174 | 1101 | 1150 |
| ib_a when bias_ok rises on the 1 ms ramp (% of final) | 94.4 | 96.2 | 93.6 | 95.0 |
| bias_ok after en (ns) | 104 | 239 | 174 | 49 |
| Level at 1.25 V over 20 samples, mean plus three sigma, 0 C / 70 C (mV) | 1190 / 1192 | 1203 / 1172 | 1203 / 1172 | 1218 / 1217 |

At the eleven crossed corners of runs/crossed the level on the 1 ms ramp lies between 1073 mV (sf_hot_hv) and 1215 mV (ss_cold_lowrc), with one edge in every case. The tables of runs/crossed/README.md give every corner and the mismatch runs there.

A start-up time of 0 means ib_a was already within 1% of its final value when vdd reached 99% of its own. The 300 ns after en at ss_cold comes from the integration, not the bias: there ib_a alternates by about 0.7% from one 2 ns time step to the next for about 0.3 us, and the same run with gear integration reads 160 ns, as does the cell before the slew detector's last change. The unloaded Vr row comes from dc sweeps of bias_gen alone in plain ngspice runs, not from a signoff bench, and predates the present supply detector. ss_cold and ss_hot share their 1.25 V row at 0 and 70 C, because the supply_level rows set the temperature. At ss_cold the diode pair (about 1176 mV there) sets bias_ok, so it has no hysteresis at that corner. The two Vg ladders draw 18 to 27 uA of the supply current, and the hvt header is wide enough that vdda sits where it did with one ladder. bias_ok rises exactly once after en and on every ramp (the startup benches count the edges of each case). On the 0.1 us ramp it rises after the supply is complete (the startup bench prints the supply at that moment). On a slow ramp ib_a keeps following vdd by a few percent, so bias_ok is ahead of it there (up to 0.9 us on the 10 us ramp at ff_hot).

The supply current includes the buffer's share of the switched Vr load. At tt it is 206 uA, or 0.28 mW, of which the supply detector takes about 19 uA. The sink current moves by 2.7% from 1.25 to 1.45 V at tt (dc sweep).

On a ramp slower than the slew detector's threshold, bias_ok rises at the level above while the supply and the bias current still rise, at sf_hot_hv with ib_a at 74% of its final value. The held value on such a ramp is not measured.

The Vr buffer's loop, from benches/vr_loop.sp (vr_loop), `signoff sim signoff/sampler.toml vr_loop --corner C`, schematic. The bench breaks the loop at vr_sense with a 1 GH choke and a 1 F injection capacitor, and loads vr with the top level's wiring and two channels whose phases are held in track or hold. The table gives the worst of three loads: both channels in track (C1 of both halves of both channels through the Vr switches), channel A alone, and neither. Both channels in track is the worst at every corner.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Phase margin (deg) | 78.8 | 78.7 | 78.8 | 82.7 |
| Unity-gain frequency, both in track (MHz) | 3.47 | 2.92 | 2.71 | 3.06 |
| Gain margin (dB) | 55.2 | 55.6 | 56.4 | 57.7 |
| DC loop gain (dB) | 49.2 | 55.8 | 48.1 | 35.7 |

### Open points

- ib_a at ff_hot is 35% above tt, against the ±30% aim. The current follows the resistor corner (±14%) and rises about 26% from 0 to 70 C, which is the nature of a constant-gm core.
- Vg is 0.181 vdd at the ss corners rather than 0.185, because of the header and resistor heads.

## phase_gen

Each channel has its own phase_gen (kit sky130_fd_sc_hd cells only), which gates the buffered clock with the channel's sel and run. The track starts soon after the rising clock edge, so phi1e and phi1 stay high for more than 12.0 ns at every corner at 40 MHz. The interlock runs through phi2_n.

### Operation

| Net | Cell | Role |
|---|---|---|
| selrun | and2_1 (sel, run) | channel enable, settled while clk is low |
| request_n | nand2_4 (clk, selrun) | starts the hold-to-track change |
| phi2_n | nand2_8 (phi1_n, request_n) | input of the phi2 driver and the track interlock |
| phi2 | inv_4 | hold |
| track_n | nand3_4 (phi2_n, clk, selrun) | sampling gate, phi2_n on top of the stack |
| phi1e | 2 x nand3_4 (track_n, track_n, run) and nand2_4 (track_n, run) in parallel | early track, its falling edge is the sampling instant |
| phi1 | nand3_4 (track_n, track_n, run) | track and OTA reset |
| phi1_copy, phi1_n | nand3_1 copy of the phi1 driver, inv_2 | lets phi2 rise once phi1 falls |
| s1 | nand2_4 (phi2_n, run) | phi2 or not run |

The track time is the half period minus the difference between the delay from clk rising to phi1e rising and the sampling delay. The rise went through four gates and ended in a nand2_4 pulling 110 fF up through hvt PMOS, which is what made the track short at ss and 1.25 V. The phi1e driver now has 20 um of PMOS against a weaker NMOS path, so its rise is fast while its fall, the sampling edge, is slowed by only about 0.1 ns at tt. The interlock net phi2_n carries less load (inv_4 for phi2, nand2_4 for request_n) and drives the top of the track_n stack. phi2 rises from a nand3_1 copy of the phi1 driver, which falls with the driver's input, instead of from the slow 110 fF phi1 net.

With run low, selrun, request_n and track_n stay high whatever clk does, so phi1 = phi1e = s1 = 1 and phi2 = 0 with no edge anywhere.

### Results

Bench phases, `signoff sim signoff/sampler.toml phases --corner C`, with phase_gen as a schematic and every kit cell from its extracted layout. The figure in brackets is the change from the same bench on the kit's plain SPICE of the cells (no junction areas, no cell wiring).

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| nonoverlap_rise_ps | 592.4 (+93.5) | 1248.8 (+182.5) | 1002.8 (+164.2) | 367.1 (+54.9) |
| nonoverlap_early_ps | 427.0 (+86.0) | 860.5 (+169.8) | 734.3 (+151.3) | 259.1 (+49.6) |
| nonoverlap_fall_ps | 586.4 (+124.9) | 1664.8 (+259.8) | 953.3 (+210.5) | 328.5 (+75.0) |
| phi1e_lead_ps | 357.4 (+15.8) | 594.0 (+49.0) | 583.2 (+30.4) | 251.6 (+9.1) |
| sample_delay_ps | 778.2 (+115.0) | 1725.5 (+292.1) | 1285.4 (+196.8) | 493.8 (+65.5) |
| track_ns | 12.262 (-0.044) | 12.140 (-0.025) | 12.091 (-0.081) | 12.357 (-0.028) |
| reset_ns | 12.454 (-0.036) | 12.347 (+0.013) | 12.406 (-0.063) | 12.501 (-0.024) |
| idle_edges | 0 | 0 | 0 | 0 |
| idle_internal_edges | 0 | 0 | 0 | 0 |
| current_ua | 19.08 (+1.69) | 17.42 (+1.62) | 17.64 (+1.63) | 20.79 (+1.77) |

The extracted views slow the edges by about a fifth, so the sampling delay and the non-overlaps grow, while the track and reset times lose less than 0.1 ns because the rising and falling paths slow together. The settle bench at ss_cold (`signoff sim signoff/sampler.toml settle --corner ss_cold`, the deck before it was shortened) read error_pct = 0.0088% with the extracted views against 0.0104% with the plain SPICE, with the reset memory at 0.0215% against 0.0212%.

reset_ns is phi1 high, and phi1_copy is part of the idle internal-edge count.
