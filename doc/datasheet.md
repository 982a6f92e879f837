# biaxial-sampler datasheet

biaxial-sampler is a two-channel time-interleaved sample-and-hold in SKY130, the front end of the baseband ADC in a duty-cycled radio receiver. It samples a 0.8 Vpp differential input at 40 MS/s with both channels taking turns, or at 20 MS/s on channel A alone, and it wakes from power-down within a microsecond so that the radio can sleep between packets.

Each channel is a cross-coupled, offset-compensated reset-opamp sample-and-hold ("1.2-V, 10-bit, 60-360 MS/s time-interleaved pipelined analog-to-digital converter in 0.18 um CMOS with minimised supply headroom", Sin, U and Martins, section 3.1). In track the input reaches the channel through a 2 kOhm resistor per side and is sampled on C1 against the reference Vr, while the OTA is reset in unity gain and stores its offset on C2. In hold a switch (S1) grounds the resistor's far end, C1 joins the OTA's virtual ground and its charge moves to the feedback capacitor C3. C2 now hangs from the other half's input node and cancels the share of the input that R and S1 leave there. C1, C2 and C3 are 0.5 pF each per side, and every switch is a low-threshold NMOS near ground. The OTA is a single-stage current-mirror amplifier with a switched-capacitor common-mode loop.

The held value is the differential output at the end of hold minus the differential output at the end of the reset before it. The next stage takes C_L times that difference as charge, so the OTA's offset drops out, and every gain, offset and SNDR figure below is taken on the held value. The drawn channel still adds an offset of its own, the same in both channels (13.0 and 12.9 mV on average at tt in the offset bench of the clean-clone CI run on commit 26114c7), which the next stage must accept.

A bias generator (constant-gm core with start-up) feeds both channels and makes Vr and one Vg for each channel, and it raises bias_ok once the bias runs and the supply is high enough. Each channel's clock phases come from its own phase generator of kit logic cells, which gates the common clock with the channel's select and run signals. A SystemVerilog controller sequences the wake-up and raises valid. It is simulated from its RTL inside the ngspice transient (through d_cosim), and its routed netlist is timed at the kit's slow and fast corners. One channel is drawn, and the sign-off benches simulate both channels from its extraction.

## Pins

The ports are those of the top-level subcircuit biaxial_sampler.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.25 to 1.45 V |
| vss | supply | Ground |
| inp, inn | input | Differential input, 0.8 Vpp at a common mode of 0.25 V |
| clk | input | Clock at the aggregate rate, 40 MHz with speed high and 20 MHz with speed low, 50% duty, rail to rail |
| en | input | Static enable. Low is power-down, which stops the internal clock and resets the controller |
| speed | input | Static. High is 40 MS/s on both channels, low is 20 MS/s on channel A |
| outap, outan | output | Held output of channel A |
| outbp, outbn | output | Held output of channel B |
| valid | output | High once every following sample of the running channels is within 0.1% of its settled value |

## Operating conditions

| Parameter | Least | Typical | Greatest | Unit |
|---|---|---|---|---|
| Supply (vdd) | 1.25 | 1.35 | 1.45 | V |
| Temperature | 0 | 27 | 70 | C |
| Input swing, differential | | 0.8 | | Vpp |
| Input common mode | | 0.25 | | V |
| Source resistance, each side (as simulated) | | 100 | | Ohm |
| Load on each output (next stage, MIM) | | 0.5 | | pF |
| Clock edges (as simulated, through 50 Ohm) | | 0.1 | | ns |

The sign-off corners are tt (1.35 V, 27 C), ss_cold (1.25 V, 0 C, high resistors and capacitors), ss_hot (1.25 V, 70 C, high) and ff_hot (1.45 V, 70 C, low). The outputs are meant to hold at a mid-supply common mode, but at tt and the slow corners they sit lower, and the next stage must accept that. At tt the hold common mode was 558 mV, 117 mV below vdd/2, in the sample40 bench of the clean-clone CI run on commit 26114c7.

## Modes

| en | speed | clk | Mode |
|---|---|---|---|
| low | either | either | Power-down. The bias is off, the clock is stopped at the pin, both channels are idle with every node at a rail, and valid is low |
| high | high | 40 MHz | 40 MS/s. The channels take turns, channel A first after valid |
| high | low | 20 MHz | 20 MS/s on channel A. Channel B is idle and sees no clock edge |

A channel samples on the falling edge of clk that ends its track. In 40 MS/s mode a channel tracks for about 12 ns of its own clock cycle and holds for about 37 ns, and in 20 MS/s mode channel A tracks and holds for about 24 ns each. A change of speed while en is high drops valid and restarts the wake-up sequence.

## Wake-up

The sequence after en rises, with the times of the wake bench at ss_cold in the clean-clone CI run on commit 26114c7:

1. en reaches the bias generator through a kit buffer, and the clock gate at the pin starts passing clk.
2. The bias generator starts, and bias_ok rises once the core current, the headroom of the input pair and the switches, and the supply all read good. On a supply ramp with en high, bias_ok also waits until the supply has stopped rising faster than about 0.05 V/us, and for the supply level. On the 1 ms ramp of the startup benches of the clean-clone CI run on commit 26114c7 it rose at 1150 mV at ff_hot and at 1174 mV at ss_cold, where the headroom detector sets it. Device mismatch spreads the level by about 22 mV (one sigma), and on fast silicon at 1.25 V its mean plus three sigma stays below the minimum supply (rows bias_ok_low_supply and bias_ok_level_spread below). bias_ok falls again 25 to 35 mV below the level at which it rose.
3. The controller is held in reset while en and bias_ok are not both high. After the reset is released through two flip-flops, the channels start running 100 ns later, and valid rises 400 ns after that (4 and 16 clock cycles at 40 MS/s, 2 and 8 at 20 MS/s). valid rises on a falling clock edge that hands the next track to channel A.
4. At ss_cold the first sample within 0.1% of its settled value came 526 ns after en, and valid rose 800 ns after en, 274 ns after that sample.

valid falls as soon as en falls. After a supply ramp with en high the first valid sample was within 0.0008% of its settled value at ff_hot and 0.0002% at tt on the wake bench's 10 us ramp, and within 4.0e-04% at ff_hot after a 0.1 us ramp. The slew detector adds about 0.4 to 1.1 us after the end of a 10 us ramp and 0.8 to 1.6 us after a 0.1 us ramp. On a ramp much slower than 10 us (1 ms) the slew stays below the detector's threshold, so valid comes about 0.5 us after the supply passes the level threshold, while the supply still rises. No bench measures the held value on such a ramp.

## Input load

The input is not a high-impedance port. Each side sees R plus S1 (2 kOhm and about 50 Ohm) to ground through every channel that holds or is idle. While the sampler runs, one channel holds or is idle while the other tracks, so at the sampling instant each side sees about 2 kOhm to ground, with the tracking channel's C1 (0.5 pF) behind R. In power-down both channels are idle and each side sees about 1 kOhm to ground. The source resistance and this load form a divider, so the held value falls short of the source voltage. With 100 Ohm per side the held value of a 0.4 V full-scale step reads 378 mV, about 5% low, in the settle bench at ss_cold of the clean-clone CI run on commit 26114c7. The source must also drive this load, about 0.2 mA into each side at full scale while the sampler runs. In power-down a source that keeps its 0.25 V common mode drives about 0.25 mA into each side through the two channels' resistors, and that current is not part of the sampler's own supply current. Both figures follow from R and are not simulated.

## Rows of the specification

The figures below come from the clean-clone CI run on commit 26114c7, `signoff run signoff/sampler.toml`, and are generated by `make datasheet` (python3 -m sampler.datasheet) from the logs that it left. Each row gives the worst figure over its corners and where it lies. The extracted column holds the figures of benches that simulate the drawn channel from its extraction, with the other analog blocks as schematics. Where a bench has no drawn cell its figure is a schematic one, and the rows sndr, sfdr, model_agreement, sampling_skew are judged on the Python model, fitted to transistor runs of the extracted channels. n/a marks a column that does not apply to a row.

The schematic sweep (`signoff sim CONFIG BENCH --schematic`) was not run for this datasheet, so the schematic column reads "not run" wherever the sign-off run itself is not a schematic one.

| Row | Limit | Schematic | Extracted channel | Model | Status |
|---|---|---|---|---|---|
| Held output within 0.1% of its final value at end of hold, full-scale step, 40 MS/s; the final value is the settled held value of the same channel, so reset memory counts too (extracted once drawn) (measured as: every hold of the step channel after a full-scale step, the first one and the steady ones, against the same hold with the clock stopped, read where a normal hold ends) | at most 0.1 % | not run | 0.080603 at ss_cold | n/a | met on the extracted channel |
| Feedthrough into a holding channel, 9 MHz full-scale input (extracted once drawn) | at most -40 dB | not run | -68.376 at ss_cold | n/a | met on the extracted channel |
| Channel-to-channel offset difference of the held charge, untrimmed, mean plus and minus three sigma | at least -1.5, at most 1.5 mV | not run | -11.358 to 11.513 at tt, 3sigma of 30 samples | n/a | missed on the extracted channel |
| Enable to the first sample within 0.1%, after which every sample of both channels stays within 0.1% (extracted once drawn) | at most 1000 ns | not run | 525.89 at ss_cold | n/a | met on the extracted channel |
| Supply power in 40 MS/s mode, 9 MHz full-scale input | at most 3.5 mW | not run | 2.8965 at tt | n/a | met on the extracted channel |
| Supply current in power-down, from a transient | at most 5 uA | not run | 3.9892 at ff_hot | n/a | met on the extracted channel |
| SNDR at 40 MS/s, 9 MHz full-scale input, Python model, mean minus three sigma over mismatch samples, every corner | at least 48 dB | not run | n/a | 29.057 at ff_hot, 3sigma of 10 samples | missed on the model |
| SFDR at 40 MS/s, 9 MHz full-scale input, Python model, mean minus three sigma over mismatch samples, every corner | at least 55 dB | not run | n/a | 19.119 at ss_hot, 3sigma of 10 samples | missed on the model (stretch) |
| Enable to the first sample within 0.1% | at most 300 ns | not run | 525.89 at ss_cold | n/a | missed on the extracted channel (stretch) |
| Whole circuit, 40 MS/s, SNDR of a 64-sample coherent record of held values, transistors, typical corner | at least 48 dB | not run | 68.668 at tt | n/a | met on the extracted channel |
| Whole circuit, 40 MS/s, SNDR of a 64-sample coherent record of held values, transistors, every corner | at least 48 dB | not run | 54.843 at ff_hot | n/a | met on the extracted channel |
| Whole circuit, 20 MS/s on one channel, SNDR of a 32-sample coherent record of held values, transistors | at least 48 dB | not run | 54.949 at ff_hot | n/a | met on the extracted channel |
| Edges on the switch gates of the powered-down channel in 20 MS/s mode | at most 0 | not run | 0 at tt | n/a | met on the extracted channel |
| Held-value error of the first sample flagged valid, against the settled value, after enable and after a supply ramp with enable high | at most 0.1 % | not run | 0.0008213 at ff_hot | n/a | met on the extracted channel |
| Internal nodes not held within 50 mV of a rail in power-down | at most 0 | not run | 0 at tt | n/a | met on the extracted channel |
| OTA differential loop phase margin, worse of the hold and reset configurations, with its real loads | at least 60 deg | 62.931 at ff_hot | n/a | n/a | met on the schematic |
| Common-mode loop phase margin, worse of the hold and reset configurations | at least 45 deg | 54.277 at ss_cold | n/a | n/a | met on the schematic |
| Bias current within 1% of its final value after enable, and after a supply ramp with enable high | at most 400 ns | 300.47 at ss_cold | n/a | n/a | met on the schematic |
| Held-value error on a full-scale step, Python model against the transistor circuit | at most 0.3 mV | not run | n/a | 0.062434 at ss_hot | met on the model |
| OTA DC gain in hold over +-0.2 V of output swing, so that the held value keeps its gain as the supply moves | at least 60 dB | 41.643 at ff_hot | n/a | n/a | missed on the schematic |
| OTA DC gain at the reset level, which sets how much offset the reset stores | at least 40 dB | 25.635 at ss_hot | n/a | n/a | missed on the schematic |
| Hold common mode of both channels against vdd/2, 40 MS/s | at most 25 mV | not run | 119.82 at ss_cold | n/a | missed on the extracted channel |
| Hold common mode of channel A against vdd/2, 20 MS/s with channel B idle | at most 25 mV | not run | 122.47 at ss_cold | n/a | missed on the extracted channel |
| Track pulses of channel A beyond one every second clock cycle over the 64-cycle record | at most 0 | not run | 0 at tt | n/a | met on the extracted channel |
| Track pulses of channel B beyond one every second clock cycle over the 64-cycle record | at most 0 | not run | 0 at tt | n/a | met on the extracted channel |
| The first sample after valid rises is channel A's | at least 1 | not run | 1 at tt | n/a | met on the extracted channel |
| Time from the first settled sample to valid, after enable | at least 100 ns | not run | 225.08 at ff_hot | n/a | met on the extracted channel |
| Time from the first settled sample to valid, after a 0.1 us supply ramp with enable high | at least 100 ns | not run | 225.09 at ff_hot | n/a | met on the extracted channel |
| Held-value error of the first sample flagged valid, against the settled value, after a 0.1 us supply ramp with enable high (40 MS/s) | at most 0.1 % | not run | 0.00065433 at tt | n/a | met on the extracted channel |
| Phase margin of the Vr buffer's loop, worst of both channels in track, one in track and none, with the channels' switched C1 load | at least 45 deg | not run | 78.512 at ss_cold | n/a | met |
| Sampling-instant difference of the two channels in the model, A less B, no mismatch, within the skew budget of the architecture | at least -30, at most 30 ps | not run | n/a | -7.4756 to 5.2333 at ss_cold | met on the model |
| Edges of bias_ok on a 1 ms supply ramp with enable high | at least 1, at most 1 | 1 at tt | n/a | n/a | met on the schematic |
| Mismatch samples in which bias_ok is still low 20 us after a 1 ms supply ramp to 1.25 V with enable high, fast transistors at 0 and 70 C | at most 0 | 0 at ff_hot temp=0 vdd=1.25 sample 1 | n/a | n/a | met on the schematic |
| Supply at which bias_ok rises on a 1 ms ramp, mean plus three sigma over mismatch, fast transistors at 0 and 70 C | at most 1250 mV | 1218.4 at ff_hot temp=0 vdd=1.25, 3sigma of 20 samples | n/a | n/a | met on the schematic |

The controller's rows (Icarus bench and the routed block):

| Row | Limit | Figure | Status |
|---|---|---|---|
| Controller RTL against its reference model: mismatching outputs over every bench run | at most 0 | 0 | met |
| Controller outputs that are unknown after reset in Icarus | at most 0 | 0 | met |
| Worst setup slack of the routed controller, slow and fast kit corners, 5% derate | at least 0 ns | 0.9614 | met |
| Worst hold slack of the routed controller, slow and fast kit corners, 5% derate | at least 0 ns | 0.2143 | met |
| Routing violations of the routed controller | at most 0 | 0 | met |

## Plots

![model_spectrum_ff_hot.png](model_spectrum_ff_hot.png)

Output spectrum of the model at ff_hot, mismatch sample 7, the sndr row's worst corner and sample (SNDR 35.16 dB), with noise, rebuilt from the fitted channels of spec/model/ff_hot_sample_7 in the clean-clone CI run on commit 26114c7.

![sample40_tt.png](sample40_tt.png)

Held outputs of both channels in the first 400 ns after valid, 40 MS/s, 9.375 MHz full-scale input, from spec/sample40/tt in the clean-clone CI run on commit 26114c7.

![settle_ss_cold.png](settle_ss_cold.png)

Full-scale step at ss_cold, the settling row's worst corner. Above, the input and both outputs. Below, every hold of the step channel after the step against the same hold with the clock stopped, with the 0.1% limits; the dots are the values that the next stage reads, the worst 0.0806% off. From spec/settle/ss_cold in the clean-clone CI run on commit 26114c7.

![wake_ss_cold.png](wake_ss_cold.png)

Wake-up at ss_cold: en rises at 20 ns, bias_ok follows once the bias is up, the first sample within 0.1% comes 526 ns after en and valid 800 ns after it. The dots are the held values. From spec/wake/ss_cold in the clean-clone CI run on commit 26114c7.

![offset_tt.png](offset_tt.png)

Offset difference of the held values of channels A and B over 30 mismatch samples at tt, with their mean and mean plus and minus three sigma, from spec/offset/tt_sample_N in the clean-clone CI run on commit 26114c7.

![sh_channel_layout.png](sh_channel_layout.png)

Layout of one channel (sh_channel), drawn by layout/sh_channel.py and pictured by layout/snapshot.py from build/layout/sh_channel.gds, the layout that the clean-clone CI run on commit 26114c7 extracted.

## Flip-flop leakage in power-down

The controller runs as an Icarus model inside the transient (d_cosim), so its flip-flops draw nothing in the simulation and the power-down current leaves their leakage out. This estimate takes it from the kit's Liberty. The routed controller (build/flow/results/sky130hd/controller/base/6_final.v, written by `make flow`, which the flow bench runs) holds 16 flip-flops:

| Cell | Count | Leakage, worst state (nW) | Leakage, state average (nW) |
|---|---|---|---|
| sky130_fd_sc_hd__dfrtn_1 | 16 | 25.7 | 20.7 |

The leakage figures are those of sky130_fd_sc_hd__ff_100C_1v65.lib (100 C, 1.65 V), the kit's fast view nearest to the ff_hot corner (70 C, 1.45 V). Leakage grows with temperature and supply, so the estimate lies above the figure at that corner. At 1.65 V the flip-flops draw 0.249 uA in their worst leakage state (0.201 uA on the state average), and the whole routed block, with its gates and buffers, 0.617 uA in the same way. The powerdown bench measured 3.9892 uA for the rest of the circuit at ff_hot, so the flip-flops bring it to 4.24 uA and the whole block to 4.61 uA, against the row's limit of at most 5 uA.

## Longer sweeps

These come from the make targets of runs/sweeps/rules.mk, run outside CI. runs/sweeps/README.md gives the commit, date and CPU time of each run and the figures that are not repeated here.

Offset difference over 300 mismatch samples at tt on the extracted channel, `make sweep-offset` (generated by runs/sweeps/sweeps.py offset-csv from build/sweeps; do not edit):

| Figure | Value (mV) |
|---|---|
| samples | 300 |
| mean | -0.0754 |
| sigma | 3.883 |
| mean minus 3sigma | -11.72 |
| mean plus 3sigma | 11.57 |
| worst | 11.25 |

The row's limit is -1.5 to 1.5 mV.

Model SNDR and SFDR against input frequency, mean minus three sigma over each corner's mismatch samples, worst corner at each frequency, `make sweep-sndr` (generated by python3 -m model.scan from the model runs in build/signoff/sampler/spec/model; do not edit). 11 of the 39 scanned frequencies are shown, 919 cycles (the rows' own) among them.

| Cycles | Input (MHz) | SNDR (dB) | Worst corner | SFDR (dB) | Worst corner |
|---|---|---|---|---|---|
| 103 | 1.006 | 25.39 | ff_hot | 20.72 | ff_hot |
| 307 | 2.998 | 25.42 | ff_hot | 20.71 | ff_hot |
| 509 | 4.971 | 25.46 | ff_hot | 20.92 | ff_hot |
| 719 | 7.021 | 25.43 | ff_hot | 21.04 | ff_hot |
| 919 | 8.975 | 25.46 | ff_hot | 21.08 | ff_hot |
| 1129 | 11.025 | 25.48 | ff_hot | 20.84 | ff_hot |
| 1327 | 12.959 | 25.38 | ff_hot | 20.91 | ff_hot |
| 1531 | 14.951 | 25.43 | ff_hot | 20.87 | ff_hot |
| 1741 | 17.002 | 25.45 | ff_hot | 21.09 | ff_hot |
| 1949 | 19.033 | 25.41 | ff_hot | 20.93 | ff_hot |
| 2039 | 19.912 | 25.39 | ff_hot | 21.06 | ff_hot |

## Bench figures by corner

Each bench's figures come from its run.log, post.log or command.log. A blank cell means that the run at that corner printed no such figure. Extracted cells in this run: sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__clkinv_2, sky130_fd_sc_hd__dfrbp_1, sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4.

### sample40

From `benches/sample40.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| sndr_db | 68.6683 | 71.7033 | 60.9577 | 54.8431 |
| sfdr_db | 69.0742 | 72.2302 | 61.2641 | 55.8238 |
| power_mw | 2.89645 | 2.02417 | 2.48676 | 4.43725 |
| valid_ns | 693.959 | 820.266 | 769.607 | 643.591 |
| first_valid_is_a | 1 | 1 | 1 | 1 |
| extra_phi1_a | 0 | 0 | 0 | 0 |
| extra_phi1_b | 0 | 0 | 0 | 0 |
| skew_ps | 0.022319 | -0.00898228 | 0.0709053 | -0.0126508 |
| hold_cm_a_mv | 557.76 | 505.181 | 525.678 | 729.181 |
| hold_cm_b_mv | 557.745 | 505.271 | 525.625 | 729.029 |
| hold_cm_error_mv | 117.255 | 119.819 | 99.3755 | 4.18108 |
| vr_mv | 325.183 | 321.22 | 313.794 | 335.345 |
| vg_a_mv | 249.393 | 228.13 | 229.354 | 268.957 |
| vg_b_mv | 249.393 | 228.13 | 229.354 | 268.957 |

### sample20

From `benches/sample20.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| sndr_db | 68.8246 | 72.2791 | 61.6606 | 54.9487 |
| sfdr_db | 69.4115 | 73.0709 | 61.7676 | 55.9603 |
| idle_edges | 0 | 0 | 0 | 0 |
| power_mw | 1.61271 | 1.12994 | 1.37806 | 2.45479 |
| hold_cm_a_mv | 562.393 | 502.526 | 524.061 | 730.351 |
| hold_cm_error_mv | 112.607 | 122.474 | 100.939 | 5.35119 |
| vr_mv | 324.808 | 321.005 | 313.293 | 333.643 |
| vg_a_mv | 249.476 | 228.187 | 229.404 | 268.98 |

### settle

From `benches/settle.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| error_pct | 0.0166781 | 0.0806035 | 0.0615964 | 0.0371646 |
| first_error_pct | 0.0166781 | 0.0806035 | 0.0615964 | 0.00188287 |
| steady_error_pct | 0.00320456 | 0.00463862 | 0.00498524 | 0.0371646 |
| hold_error_pct | 0.00320456 | 0.00463862 | 0.00142936 | 0.0371646 |
| memory_error_pct | 0.0198827 | 0.0852421 | 0.060167 | 0.0390475 |
| final_mv | 379.298 | 378.402 | 378.276 | 373.617 |
| channel_b | 1 | 0 | 0 | 1 |

### wake

From `benches/wake.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| en_time_ns | 374.001 | 525.892 | 449.975 | 398.45 |
| en_valid_ns | 673.907 | 800.174 | 749.548 | 623.534 |
| en_valid_error_pct | 0.000154525 | 0.000340998 | 0.000135275 | 5.00725e-06 |
| en_margin_ns | 299.906 | 274.282 | 299.574 | 225.084 |
| ramp_slow_time_ns | 1131.55 | 1583.44 | 1532.52 | 881.001 |
| ramp_slow_valid_ns | 1431.46 | 1832.76 | 1832.1 | 1131.09 |
| ramp_slow_valid_error_pct | 0.000228755 | 0.000261506 | 5.35735e-05 | 0.000821298 |
| ramp_slow_margin_ns | 299.906 | 249.314 | 299.575 | 250.089 |
| time_ns | 374.001 | 525.892 | 449.975 | 398.45 |
| valid_error_pct | 0.000228755 | 0.000340998 | 0.000135275 | 0.000821298 |
| valid_margin_ns | 299.906 | 249.314 | 299.574 | 225.084 |

### wake_ramp

From `benches/wake_ramp.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ramp_fast_time_ns | 1295.05 | 1721.94 | 1771.03 | 1119.5 |
| ramp_fast_valid_ns | 1594.96 | 1996.22 | 2070.63 | 1344.59 |
| ramp_fast_valid_error_pct | 0.000654334 | 3.29686e-05 | 0.000339186 | 0.000401039 |
| ramp_fast_margin_ns | 299.906 | 274.283 | 299.603 | 225.087 |
| valid_error_pct | 0.000654334 | 3.29686e-05 | 0.000339186 | 0.000401039 |
| valid_margin_ns | 299.906 | 274.283 | 299.603 | 225.087 |

### powerdown

From `benches/powerdown.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| clock_running_current_ua | 0.486656 | 0.426147 | 0.476058 | 3.98924 |
| clock_running_floating_nodes | 0 | 0 | 0 | 0 |
| clock_stopped_current_ua | 0.0288864 | 0.00320613 | 0.0489776 | 3.49567 |
| clock_stopped_floating_nodes | 0 | 0 | 0 | 0 |
| current_ua | 0.486656 | 0.426147 | 0.476058 | 3.98924 |
| floating_nodes | 0 | 0 | 0 | 0 |

### feedthrough

From `benches/feedthrough.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__clkinv_2, sky130_fd_sc_hd__dfrbp_1, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ratio_a_db | -71.3757 | -68.3763 | -68.8367 | -70.8694 |
| ratio_b_db | -71.7769 | -72.3695 | -71.1701 | -70.5665 |
| ratio_db | -71.3757 | -68.3763 | -68.8367 | -70.5665 |
| input_amplitude_mv | 364.326 | 367.796 | 368.91 | 359.912 |

### offset

From `benches/offset.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__clkinv_2, sky130_fd_sc_hd__dfrbp_1, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

Mismatch samples:

| Figure | Corner | Samples | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|---|
| difference_mv | tt | 30 | 0.0776198 | 3.81 | -7.53615 | 8.45873 |
| held_a_mv | tt | 30 | 13.0031 | 3.17 | 4.45108 | 18.4024 |
| held_b_mv | tt | 30 | 12.9254 | 2.4 | 8.53192 | 18.716 |
| reset_a_mv | tt | 30 | 0.990291 | 7.1 | -11.1002 | 13.7668 |
| reset_b_mv | tt | 30 | 0.709595 | 5.86 | -9.68395 | 15.3582 |

### loop

From `benches/loop.sp`. Netlist: schematic.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| fhd | 1.242437e+08 | 9.687448e+07 | 1.017752e+08 | 1.468601e+08 |
| fhc | 2.843390e+07 | 2.425441e+07 | 2.362240e+07 | 3.052298e+07 |
| frd | 1.679548e+08 | 1.317252e+08 | 1.351072e+08 | 1.957954e+08 |
| frc | 6.801457e+07 | 5.623449e+07 | 5.052512e+07 | 7.430752e+07 |
| pmhd | -1.058742e+02 | -1.030604e+02 | -1.034594e+02 | -1.125769e+02 |
| pmhc | -1.073968e+02 | -1.116264e+02 | -1.068692e+02 | -9.878741e+01 |
| pmrd | -1.080523e+02 | -1.037600e+02 | -1.019280e+02 | -1.170691e+02 |
| pmrc | -1.202473e+02 | -1.257234e+02 | -1.055714e+02 | -1.094847e+02 |
| ar | 3.199816e+01 | 3.261599e+01 | 2.563522e+01 | 3.084715e+01 |
| gm | 3.394712e-03 | 2.937684e-03 | 3.100854e-03 | 3.730580e-03 |
| t0hd | 3.767719e+01 | 3.744769e+01 | 3.702463e+01 | 3.359111e+01 |
| t0hc | 2.557317e+01 | 2.636148e+01 | 2.507324e+01 | 2.037707e+01 |
| t0rd | 3.199816e+01 | 3.261599e+01 | 2.563522e+01 | 3.084715e+01 |
| t0rc | 1.892475e+01 | 2.063322e+01 | 1.230802e+01 | 1.622773e+01 |
| ah | 4.518406e+01, 4.713977e+01, 4.770281e+01, 4.713977e+01, 4.518406e+01 | 4.559459e+01, 4.708379e+01, 4.743824e+01, 4.708379e+01, 4.559459e+01 | 4.299368e+01, 4.604391e+01, 4.702057e+01, 4.604391e+01, 4.299368e+01 | 4.164325e+01, 4.296092e+01, 4.366145e+01, 4.296092e+01, 4.164325e+01 |
| hold_gain_minus_0p2_v_db | 45.1841 | 45.5946 | 42.9937 | 41.6432 |
| hold_gain_minus_0p1_v_db | 47.1398 | 47.0838 | 46.0439 | 42.9609 |
| hold_gain_zero_v_db | 47.7028 | 47.4382 | 47.0206 | 43.6615 |
| hold_gain_plus_0p1_v_db | 47.1398 | 47.0838 | 46.0439 | 42.9609 |
| hold_gain_plus_0p2_v_db | 45.1841 | 45.5946 | 42.9937 | 41.6432 |
| dm_phase_margin_deg | 71.9477 | 76.24 | 76.5406 | 62.9309 |
| cm_phase_margin_deg | 59.7527 | 54.2766 | 73.1308 | 70.5153 |
| dm_phase_margin_hold_deg | 74.1258 | 76.9396 | 76.5406 | 67.4231 |
| dm_phase_margin_reset_deg | 71.9477 | 76.24 | 78.072 | 62.9309 |
| cm_phase_margin_hold_deg | 72.6032 | 68.3736 | 73.1308 | 81.2126 |
| cm_phase_margin_reset_deg | 59.7527 | 54.2766 | 74.4286 | 70.5153 |
| hold_gain_db | 45.1841 | 45.5946 | 42.9937 | 41.6432 |
| reset_gain_db | 31.9982 | 32.616 | 25.6352 | 30.8471 |
| gm_ms | 3.39471 | 2.93768 | 3.10085 | 3.73058 |
| ota_current_ua | 913.336 | 693.124 | 862.195 | 1304.15 |
| dm_crossover_hold_mhz | 124.244 | 96.8745 | 101.775 | 146.86 |
| dm_crossover_reset_mhz | 167.955 | 131.725 | 135.107 | 195.795 |
| cm_crossover_hold_mhz | 28.4339 | 24.2544 | 23.6224 | 30.523 |
| cm_crossover_reset_mhz | 68.0146 | 56.2345 | 50.5251 | 74.3075 |

### startup

From `benches/startup.sp`. Netlist: extracted sky130_fd_sc_hd__buf_2; schematic bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ia_final | 1.965546e+01 | 1.531444e+01 | 1.863721e+01 | 2.662355e+01 |
| ib_final | 1.965542e+01 | 1.531448e+01 | 1.863719e+01 | 2.662351e+01 |
| ic_final | 1.965326e+01 | 1.530775e+01 | 1.862947e+01 | 2.662014e+01 |
| t0_a | 1.000200e-06 | 1.000332e-06 | 1.000295e-06 | 1.000152e-06 |
| t0_b | 2.990000e-07 | 2.990000e-07 | 2.990000e-07 | 2.990000e-07 |
| t0_c | 1.010000e-05 | 1.010000e-05 | 1.010000e-05 | 1.010000e-05 |
| ts_a | 1.113172e-06 | 1.300802e-06 | 1.139270e-06 | 1.097754e-06 |
| ts_b | 3.947178e-07 | 4.474055e-07 | 4.274122e-07 | 3.702843e-07 |
| ts_c | 9.527758e-06 | 9.852012e-06 | 9.801002e-06 | 9.482852e-06 |
| vr_v | 3.292733e-01 | 3.265776e-01 | 3.178855e-01 | 3.340148e-01 |
| vg_v | 2.499111e-01 | 2.283842e-01 | 2.294873e-01 | 2.690874e-01 |
| current_ua | 2.063934e+02, 206.393 | 1.632157e+02, 163.216 | 1.807238e+02, 180.724 | 2.684551e+02, 268.455 |
| pd_current_ua | 6.536039e-04, 0.000653604 | 2.832895e-05, 2.83289E-05 | 1.060514e-03, 0.00106051 | 7.346502e-02, 0.073465 |
| tok_a | 1.103693e-06 | 1.239391e-06 | 1.173853e-06 | 1.048594e-06 |
| tok_b | 1.323823e-06 | 1.734358e-06 | 1.796688e-06 | 1.071075e-06 |
| tok_c | 1.088300e-05 | 1.128435e-05 | 1.129026e-05 | 1.062501e-05 |
| vdd_ok_fast | 1.350000e+00 | 1.250000e+00 | 1.250000e+00 | 1.450000e+00 |
| vdd_ok | 1.350000e+00 | 1.250000e+00 | 1.250000e+00 | 1.450000e+00 |
| time_ns | 112.972 | 300.47 | 138.975 | 97.602 |
| time_en_ns | 112.972 | 300.47 | 138.975 | 97.602 |
| time_ramp_fast_ns | 95.7178 | 148.405 | 128.412 | 71.2843 |
| time_ramp_slow_ns | 0 | 0 | 0 | 0 |
| ib_ua | 19.6555 | 15.3144 | 18.6372 | 26.6235 |
| vr_mv | 329.273 | 326.578 | 317.886 | 334.015 |
| vg_mv | 249.911 | 228.384 | 229.487 | 269.087 |
| bias_ok_vdd_fast_mv | 1350 | 1250 | 1250 | 1450 |
| bias_ok_vdd_mv | 1350 | 1250 | 1250 | 1450 |
| bias_ok_edges_en | 1 | 1 | 1 | 1 |
| bias_ok_edges_fast | 1 | 1 | 1 | 1 |
| bias_ok_edges_slow | 1 | 1 | 1 | 1 |
| bias_ok_early_ns | 9.479 | 61.411 |  | 49.16 |
| bias_ok_early_en_ns | 9.479 | 61.411 |  | 49.16 |

### startup_slow

From `benches/startup_slow.sp`. Netlist: schematic.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tok | 8.453187e-04 | 9.492812e-04 | 8.911402e-04 | 8.034214e-04 |
| vdd_ok | 1.127680e+00 | 1.174102e+00 | 1.101425e+00 | 1.150461e+00 |
| ia_final | 1.965548e+01 | 1.531456e+01 | 1.863729e+01 | 2.662358e+01 |
| ia_ok | 1.856391e+01 | 1.473552e+01 | 1.744694e+01 | 2.528796e+01 |
| bias_ok_vdd_mv | 1127.68 | 1174.1 | 1101.43 | 1150.46 |
| bias_ok_edges | 1 | 1 | 1 | 1 |
| ib_at_ok_pct | 94.4465 | 96.219 | 93.6131 | 94.9833 |

### supply_level

From `benches/supply_level.sp`. Netlist: schematic.

Mismatch samples:

| Figure | Corner | Samples | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|---|
| tok | ff_hot_temp_0_vdd_1.25 | 20 | 0.000931927 | 1.76e-05 | 0.000895329 | 0.000954115 |
| vdd_ok | ff_hot_temp_0_vdd_1.25 | 20 | 1.15241 | 0.022 | 1.10666 | 1.18014 |
| toff | ff_hot_temp_0_vdd_1.25 | 20 | 0.00144918 | 1.71e-05 | 0.00142471 | 0.00148585 |
| vdd_off | ff_hot_temp_0_vdd_1.25 | 20 | 1.12602 | 0.0214 | 1.08019 | 1.15661 |
| ok_flat | ff_hot_temp_0_vdd_1.25 | 20 | 0.325 | 2.33e-06 | 0.324995 | 0.325004 |
| bias_ok_low | ff_hot_temp_0_vdd_1.25 | 20 | 0 | 0 | 0 | 0 |
| bias_ok_vdd_mv | ff_hot_temp_0_vdd_1.25 | 20 | 1152.41 | 22 | 1106.66 | 1180.14 |
| bias_ok_fall_mv | ff_hot_temp_0_vdd_1.25 | 20 | 1126.02 | 21.4 | 1080.19 | 1156.61 |
| hysteresis_mv | ff_hot_temp_0_vdd_1.25 | 20 | 26.3885 | 2.28 | 23.349 | 31.494 |
| bias_ok_edges | ff_hot_temp_0_vdd_1.25 | 20 | 2 | 0 | 2 | 2 |
| tok | ff_hot_temp_70_vdd_1.25 | 20 | 0.000931464 | 1.74e-05 | 0.0008946 | 0.000954048 |
| vdd_ok | ff_hot_temp_70_vdd_1.25 | 20 | 1.15183 | 0.0217 | 1.10575 | 1.18006 |
| toff | ff_hot_temp_70_vdd_1.25 | 20 | 0.00145388 | 1.66e-05 | 0.00142936 | 0.00149011 |
| vdd_off | ff_hot_temp_70_vdd_1.25 | 20 | 1.12014 | 0.0208 | 1.07486 | 1.15081 |
| ok_flat | ff_hot_temp_70_vdd_1.25 | 20 | 0.325 | 3.56e-06 | 0.324993 | 0.325006 |
| bias_ok_low | ff_hot_temp_70_vdd_1.25 | 20 | 0 | 0 | 0 | 0 |
| bias_ok_vdd_mv | ff_hot_temp_70_vdd_1.25 | 20 | 1151.83 | 21.7 | 1105.75 | 1180.06 |
| bias_ok_fall_mv | ff_hot_temp_70_vdd_1.25 | 20 | 1120.14 | 20.8 | 1074.86 | 1150.81 |
| hysteresis_mv | ff_hot_temp_70_vdd_1.25 | 20 | 31.6863 | 2.37 | 27.889 | 36.987 |
| bias_ok_edges | ff_hot_temp_70_vdd_1.25 | 20 | 2 | 0 | 2 | 2 |

### vr_loop

From `benches/vr_loop.sp`. Netlist: extracted sh_channel; schematic sh_ota, sh_cmfb.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| vr_track_mv | 324.412 | 320.775 | 312.775 | 331.897 |
| phase_margin_deg_both | 78.6809 | 78.5123 | 78.6296 | 82.6169 |
| unity_gain_mhz_both | 3.46384 | 2.92066 | 2.70852 | 3.05926 |
| gain_margin_db_both | 56.6989 | 56.9326 | 57.713 | 59.4147 |
| dc_gain_db_both | 49.1803 | 55.6979 | 48.0882 | 35.7581 |
| phase_margin_deg_one | 80.0106 | 79.9107 | 79.9623 | 83.4795 |
| unity_gain_mhz_one | 3.49891 | 2.94671 | 2.73673 | 3.10106 |
| gain_margin_db_one | 56.0113 | 56.3204 | 57.1112 | 58.6388 |
| dc_gain_db_one | 49.1805 | 55.6987 | 48.0885 | 35.7581 |
| phase_margin_deg_none | 81.4006 | 81.3646 | 81.3573 | 84.396 |
| unity_gain_mhz_none | 3.53312 | 2.97172 | 2.76436 | 3.14349 |
| gain_margin_db_none | 55.2189 | 55.6301 | 56.4353 | 57.7285 |
| dc_gain_db_none | 49.1808 | 55.6995 | 48.0888 | 35.7582 |
| phase_margin_deg | 78.6809 | 78.5123 | 78.6296 | 82.6169 |
| gain_margin_db | 55.2189 | 55.6301 | 56.4353 | 57.7285 |

### logic

From `make -s logic-bench`. Netlist: none.

| Figure | tt |
|---|---|
| mismatches | 0 |
| unknown_outputs | 0 |

### flow

From `make -s flow`. Netlist: none.

| Figure | tt |
|---|---|
| setup_slack_ns | 0.9614 |
| hold_slack_ns | 0.2143 |
| violations | 0 |

### model

From `python3 -m model.bench`. Netlist: extracted sh_channel, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__clkinv_2, sky130_fd_sc_hd__dfrbp_1, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__nand3_4; schematic bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| sndr_db | 47.5151 | 48.5726 | 47.1219 | 45.5849 |
| sfdr_db | 71.4463 | 72.4474 | 61.6593 | 55.7871 |
| sndr_noiseless_db | 68.8485 | 69.4219 | 60.5514 | 54.1859 |
| sfdr_noiseless_db | 69.2595 | 72.2803 | 60.8324 | 55.312 |
| agreement_mv | 0.0488348 | 0.0346628 | 0.0624337 | 0.048397 |
| step_model_error_mv | 0.0488348 | -0.0346628 | 0.0624337 | -0.048397 |
| step_error_mv | 0.0498174 | 0.350973 | 0.225021 | -0.0149159 |
| step_error_model_mv | 0.0783118 | 0.359847 | 0.260151 | -0.0200047 |
| step_channel_b | 0 | 0 | 0 | 0 |
| drift_tau_ns | 140.624 | 35.6706 | 40.8102 | 77.5645 |
| offset_a_mv | 12.5422 | 9.16042 | 9.96313 | 18.3502 |
| gain_a | 0.918391 | 0.923921 | 0.924606 | 0.895914 |
| second_a_per_v | -0.000419343 | -0.000377333 | -0.00105144 | -0.00384713 |
| third_a_per_v2 | -0.00798678 | -0.006755 | -0.0211742 | -0.0388915 |
| delay_a_ps | -226.761 | 732.78 | 64.2982 | -327.418 |
| memory_a_ppm | -106.764 | -487.425 | -353.055 | 28.1131 |
| hold_error_a_ppm | 1.38124e-06 | 0.0125781 | 0.0134185 | 8.29822 |
| slew_a_v_per_ns | 0.17633 | 0.133227 | 0.137506 | 0.182608 |
| hold_tau_a_ns | 1.25843 | 1.78181 | 1.82823 | 4.23485 |
| feedthrough_a_db | -71.9861 | -72.8524 | -71.3753 | -69.361 |
| offset_b_mv | 12.5509 | 9.17411 | 9.95579 | 18.3496 |
| gain_b | 0.9184 | 0.923689 | 0.924559 | 0.895679 |
| second_b_per_v | -0.000401901 | -0.000157278 | -0.00100618 | -0.00430344 |
| third_b_per_v2 | -0.00780433 | -0.00446878 | -0.0207034 | -0.037512 |
| delay_b_ps | -228.57 | 740.256 | 66.7571 | -332.651 |
| memory_b_ppm | -73.3585 | -483.021 | -364.218 | -34.7429 |
| hold_error_b_ppm | 6.83651e-07 | 0.0110433 | 0.00283258 | 14.3576 |
| slew_b_v_per_ns | 0.176784 | 0.132955 | 0.138262 | 0.182571 |
| hold_tau_b_ns | 1.22124 | 1.76498 | 1.64653 | 4.67437 |
| feedthrough_b_db | -71.9 | -72.709 | -71.4278 | -70.1247 |
| skew_ps | 1.80955 | -7.47558 | -2.45895 | 5.23326 |
| noise_ktc_uv | 128.748 | 122.821 | 137.662 | 137.662 |
| noise_hold_uv | 697.038 | 601.808 | 694.553 | 813.154 |
| noise_reset_uv | 274.784 | 249.569 | 291.276 | 307.047 |
| noise_total_uv | 1087.2 | 968.411 | 1124.69 | 1236.39 |
| poly_noise_ratio | 1 | 1 | 1 | 1 |
| transient_seconds | 121.192 | 143.209 | 124.987 | 125.779 |
| noise_seconds | 8.52707 | 8.43408 | 8.94438 | 5.91304 |

Mismatch samples:

| Figure | Corner | Samples | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|---|
| sndr_db | ff_hot | 10 | 40.2968 | 3.75 | 35.165 | 44.544 |
| sfdr_db | ff_hot | 10 | 43.3705 | 5.41 | 36.2078 | 50.386 |
| sndr_noiseless_db | ff_hot | 10 | 42.2901 | 5.2 | 35.5506 | 48.843 |
| sfdr_noiseless_db | ff_hot | 10 | 43.2503 | 5.3 | 36.1469 | 49.7842 |
| agreement_mv | ff_hot | 10 | 0.0467576 | 0.0233 | 0.00823168 | 0.0642978 |
| step_model_error_mv | ff_hot | 10 | -0.0220519 | 0.0493 | -0.0642978 | 0.0631109 |
| step_error_mv | ff_hot | 10 | 0.00726574 | 0.0202 | -0.0416642 | 0.0289442 |
| step_error_model_mv | ff_hot | 10 | 0.0159535 | 0.0407 | -0.0355487 | 0.0860012 |
| step_channel_b | ff_hot | 10 | 0 | 0 | 0 | 0 |
| drift_tau_ns | ff_hot | 10 | 76.0769 | 7.08 | 62.3113 | 85.2567 |
| offset_a_mv | ff_hot | 10 | 16.7067 | 3.24 | 11.0752 | 21.3334 |
| gain_a | ff_hot | 10 | 0.895643 | 0.00463 | 0.887502 | 0.900593 |
| second_a_per_v | ff_hot | 10 | -0.00303764 | 0.0015 | -0.00525477 | -0.000429946 |
| third_a_per_v2 | ff_hot | 10 | -0.0362213 | 0.00715 | -0.0444146 | -0.0226426 |
| delay_a_ps | ff_hot | 10 | -320.507 | 19.2 | -345.328 | -279.837 |
| memory_a_ppm | ff_hot | 10 | -22.192 | 56.9 | -119.882 | 49.8097 |
| hold_error_a_ppm | ff_hot | 10 | 19.8088 | 29.1 | 0.00179723 | 79.8319 |
| slew_a_v_per_ns | ff_hot | 10 | 0.188923 | 0.00991 | 0.170615 | 0.201585 |
| hold_tau_a_ns | ff_hot | 10 | 3.91151 | 1.4 | 1.9414 | 6.21295 |
| feedthrough_a_db | ff_hot | 10 | -69.4619 | 0.483 | -70.3086 | -68.6303 |
| offset_b_mv | ff_hot | 10 | 18.8597 | 3.5 | 12.8201 | 25.5401 |
| gain_b | ff_hot | 10 | 0.892043 | 0.0113 | 0.863975 | 0.902852 |
| second_b_per_v | ff_hot | 10 | -0.00431467 | 0.00124 | -0.00580101 | -0.00163913 |
| third_b_per_v2 | ff_hot | 10 | -0.0339855 | 0.00643 | -0.0410304 | -0.0222914 |
| delay_b_ps | ff_hot | 10 | -326.307 | 17.3 | -346.847 | -284.331 |
| memory_b_ppm | ff_hot | 10 | -33.2983 | 73.2 | -215.658 | 41.3555 |
| hold_error_b_ppm | ff_hot | 10 | 70.8618 | 90.2 | 2.24504e-13 | 250.332 |
| slew_b_v_per_ns | ff_hot | 10 | 0.189665 | 0.0152 | 0.161983 | 0.212369 |
| hold_tau_b_ns | ff_hot | 10 | 4.75018 | 1.94 | 0.825818 | 7.2179 |
| feedthrough_b_db | ff_hot | 10 | -70.1267 | 0.287 | -70.6183 | -69.58 |
| skew_ps | ff_hot | 10 | 5.79983 | 5.46 | -2.66755 | 15.0992 |
| noise_ktc_uv | ff_hot | 10 | 137.662 | 0 | 137.662 | 137.662 |
| noise_hold_uv | ff_hot | 10 | 815.373 | 7.12 | 800.012 | 827.108 |
| noise_reset_uv | ff_hot | 10 | 307.654 | 2.73 | 302.331 | 311.027 |
| noise_total_uv | ff_hot | 10 | 1239.24 | 5.97 | 1228.94 | 1246 |
| poly_noise_ratio | ff_hot | 10 | 1 | 6.99e-07 | 0.999998 | 1 |
| transient_seconds | ff_hot | 10 | 155.629 | 4.26 | 148.251 | 161.417 |
| noise_seconds | ff_hot | 10 | 14.3545 | 4.49 | 6.74408 | 20.5906 |
| sndr_db | ss_cold | 10 | 43.308 | 4.57 | 36.3578 | 48.3129 |
| sfdr_db | ss_cold | 10 | 47.5967 | 8.45 | 36.7136 | 62.4592 |
| sndr_noiseless_db | ss_cold | 10 | 46.8181 | 8.04 | 36.5853 | 60.859 |
| sfdr_noiseless_db | ss_cold | 10 | 47.5212 | 8.45 | 36.6728 | 62.48 |
| agreement_mv | ss_cold | 10 | 0.17153 | 0.149 | 0.0184255 | 0.510913 |
| step_model_error_mv | ss_cold | 10 | -0.021726 | 0.233 | -0.510913 | 0.287368 |
| step_error_mv | ss_cold | 10 | 0.8632 | 1.03 | 0.185188 | 3.59958 |
| step_error_model_mv | ss_cold | 10 | 0.873296 | 0.96 | 0.237417 | 3.39835 |
| step_channel_b | ss_cold | 10 | 0.1 | 0.316 | 0 | 1 |
| drift_tau_ns | ss_cold | 10 | 11.7277 | 6.59 | 5.00003 | 23.2159 |
| offset_a_mv | ss_cold | 10 | 7.32061 | 3.2 | 1.35211 | 12.2725 |
| gain_a | ss_cold | 10 | 0.922235 | 0.00184 | 0.920134 | 0.924713 |
| second_a_per_v | ss_cold | 10 | 0.000347823 | 0.00121 | -0.000559586 | 0.00333621 |
| third_a_per_v2 | ss_cold | 10 | -0.00919025 | 0.00771 | -0.0292072 | -0.00272875 |
| delay_a_ps | ss_cold | 10 | 778.118 | 116 | 642.308 | 1007.09 |
| memory_a_ppm | ss_cold | 10 | -769.691 | 512 | -1740.81 | -321.423 |
| hold_error_a_ppm | ss_cold | 10 | 30.0834 | 37.3 | 0.00037527 | 98.7695 |
| slew_a_v_per_ns | ss_cold | 10 | 0.129115 | 0.00854 | 0.116758 | 0.137881 |
| hold_tau_a_ns | ss_cold | 10 | 3.10039 | 1.11 | 1.4647 | 4.81709 |
| feedthrough_a_db | ss_cold | 10 | -73.1213 | 0.647 | -74.4262 | -72.3974 |
| offset_b_mv | ss_cold | 10 | 9.75532 | 3.45 | 6.15122 | 16.3878 |
| gain_b | ss_cold | 10 | 0.922339 | 0.00258 | 0.915639 | 0.924884 |
| second_b_per_v | ss_cold | 10 | -3.75688e-05 | 0.00111 | -0.00215373 | 0.0017887 |
| third_b_per_v2 | ss_cold | 10 | -0.0051595 | 0.00679 | -0.015613 | 0.00609168 |
| delay_b_ps | ss_cold | 10 | 782.538 | 126 | 641.853 | 1078.52 |
| memory_b_ppm | ss_cold | 10 | -1267.6 | 1.44e+03 | -4645.75 | -363.897 |
| hold_error_b_ppm | ss_cold | 10 | 14.7531 | 32.6 | 0.000885251 | 98.1055 |
| slew_b_v_per_ns | ss_cold | 10 | 0.131829 | 0.00884 | 0.118871 | 0.144887 |
| hold_tau_b_ns | ss_cold | 10 | 2.63654 | 1.13 | 1.50494 | 5.125 |
| feedthrough_b_db | ss_cold | 10 | -72.8311 | 0.322 | -73.3613 | -72.2556 |
| skew_ps | ss_cold | 10 | -4.41967 | 57.3 | -71.4314 | 90.952 |
| noise_ktc_uv | ss_cold | 10 | 122.821 | 0 | 122.821 | 122.821 |
| noise_hold_uv | ss_cold | 10 | 600.913 | 5.4 | 595.176 | 613.881 |
| noise_reset_uv | ss_cold | 10 | 250.07 | 3.88 | 244.299 | 254.237 |
| noise_total_uv | ss_cold | 10 | 969.046 | 10.2 | 953.519 | 984.415 |
| poly_noise_ratio | ss_cold | 10 | 1 | 3.16e-07 | 0.999999 | 1 |
| transient_seconds | ss_cold | 10 | 144.01 | 5.71 | 137.034 | 153.952 |
| noise_seconds | ss_cold | 10 | 8.7162 | 1.04 | 6.67073 | 9.90835 |
| sndr_db | ss_hot | 10 | 42.1581 | 4.22 | 35.5762 | 46.9959 |
| sfdr_db | ss_hot | 10 | 47.205 | 9.36 | 35.9803 | 61.3579 |
| sndr_noiseless_db | ss_hot | 10 | 46.1995 | 8.58 | 35.8351 | 58.709 |
| sfdr_noiseless_db | ss_hot | 10 | 47.1162 | 9.33 | 35.9367 | 60.758 |
| agreement_mv | ss_hot | 10 | 0.136429 | 0.11 | 0.00966251 | 0.355809 |
| step_model_error_mv | ss_hot | 10 | 0.0880484 | 0.156 | -0.174319 | 0.355809 |
| step_error_mv | ss_hot | 10 | 0.288505 | 0.107 | 0.18169 | 0.479513 |
| step_error_model_mv | ss_hot | 10 | 0.333404 | 0.095 | 0.204414 | 0.488132 |
| step_channel_b | ss_hot | 10 | 0 | 0 | 0 | 0 |
| drift_tau_ns | ss_hot | 10 | 21.4236 | 14.2 | 5.00003 | 41.2967 |
| offset_a_mv | ss_hot | 10 | 7.92186 | 3.35 | 1.19971 | 13.044 |
| gain_a | ss_hot | 10 | 0.923698 | 0.00122 | 0.921832 | 0.925597 |
| second_a_per_v | ss_hot | 10 | -7.27902e-05 | 0.00216 | -0.00266492 | 0.00516335 |
| third_a_per_v2 | ss_hot | 10 | -0.0284157 | 0.0133 | -0.0611742 | -0.0167742 |
| delay_a_ps | ss_hot | 10 | 96.9155 | 83.5 | -4.93601 | 271.302 |
| memory_a_ppm | ss_hot | 10 | -453.683 | 130 | -664.756 | -277.401 |
| hold_error_a_ppm | ss_hot | 10 | 5.21511 | 10.9 | 3.21658e-05 | 30.7538 |
| slew_a_v_per_ns | ss_hot | 10 | 0.134596 | 0.00691 | 0.124661 | 0.141453 |
| hold_tau_a_ns | ss_hot | 10 | 2.26003 | 0.777 | 1.29314 | 3.59361 |
| feedthrough_a_db | ss_hot | 10 | -71.8668 | 1.16 | -74.2008 | -70.5654 |
| offset_b_mv | ss_hot | 10 | 10.5974 | 3.59 | 6.21197 | 17.497 |
| gain_b | ss_hot | 10 | 0.923637 | 0.00334 | 0.914649 | 0.925754 |
| second_b_per_v | ss_hot | 10 | -0.00126998 | 0.00116 | -0.00318986 | 0.000995792 |
| third_b_per_v2 | ss_hot | 10 | -0.0289342 | 0.00749 | -0.0415568 | -0.0186063 |
| delay_b_ps | ss_hot | 10 | 98.3938 | 82.6 | -8.62812 | 292.182 |
| memory_b_ppm | ss_hot | 10 | -504.947 | 396 | -1565.43 | -255.653 |
| hold_error_b_ppm | ss_hot | 10 | 20.9134 | 64.1 | 1.21573e-06 | 203.236 |
| slew_b_v_per_ns | ss_hot | 10 | 0.136327 | 0.00698 | 0.124377 | 0.144987 |
| hold_tau_b_ns | ss_hot | 10 | 2.39251 | 1.63 | 1.14441 | 6.71377 |
| feedthrough_b_db | ss_hot | 10 | -71.6332 | 0.502 | -72.3811 | -70.8105 |
| skew_ps | ss_hot | 10 | -1.47833 | 28.1 | -39.0041 | 42.8913 |
| noise_ktc_uv | ss_hot | 10 | 137.662 | 0 | 137.662 | 137.662 |
| noise_hold_uv | ss_hot | 10 | 694.028 | 5.5 | 686.825 | 706.613 |
| noise_reset_uv | ss_hot | 10 | 292.048 | 5.28 | 282.887 | 296.23 |
| noise_total_uv | ss_hot | 10 | 1126.21 | 12.8 | 1103.02 | 1143.34 |
| poly_noise_ratio | ss_hot | 10 | 1 | 8.5e-07 | 0.999998 | 1 |
| transient_seconds | ss_hot | 10 | 142.24 | 7.84 | 132.237 | 157.453 |
| noise_seconds | ss_hot | 10 | 9.4534 | 3.38 | 5.50258 | 17.6931 |
| sndr_db | tt | 10 | 42.9498 | 4.06 | 36.4512 | 47.3535 |
| sfdr_db | tt | 10 | 48.4281 | 9.52 | 36.8479 | 62.5847 |
| sndr_noiseless_db | tt | 10 | 47.6336 | 8.93 | 36.7506 | 60.9855 |
| sfdr_noiseless_db | tt | 10 | 48.4111 | 9.61 | 36.8017 | 62.8774 |
| agreement_mv | tt | 10 | 0.0692567 | 0.0406 | 0.0318108 | 0.153284 |
| step_model_error_mv | tt | 10 | 0.0514439 | 0.0635 | -0.0890636 | 0.153284 |
| step_error_mv | tt | 10 | 0.0767603 | 0.0423 | 0.0155376 | 0.157735 |
| step_error_model_mv | tt | 10 | 0.117836 | 0.0703 | 0.0352549 | 0.267865 |
| step_channel_b | tt | 10 | 0 | 0 | 0 | 0 |
| drift_tau_ns | tt | 10 | 300.501 | 376 | 49.4897 | 999.994 |
| offset_a_mv | tt | 10 | 10.7059 | 3.14 | 4.2929 | 15.4497 |
| gain_a | tt | 10 | 0.917381 | 0.00121 | 0.915297 | 0.918996 |
| second_a_per_v | tt | 10 | -5.20399e-05 | 0.000781 | -0.000943835 | 0.00188708 |
| third_a_per_v2 | tt | 10 | -0.00961545 | 0.00304 | -0.0165567 | -0.00600495 |
| delay_a_ps | tt | 10 | -216.991 | 41.8 | -264.194 | -126.512 |
| memory_a_ppm | tt | 10 | -160.981 | 96.3 | -367.012 | -48.1753 |
| hold_error_a_ppm | tt | 10 | 2.19243 | 2.81 | 1.25654e-07 | 8.18135 |
| slew_a_v_per_ns | tt | 10 | 0.171535 | 0.00954 | 0.158048 | 0.181088 |
| hold_tau_a_ns | tt | 10 | 2.62063 | 1.06 | 1.15419 | 3.92972 |
| feedthrough_a_db | tt | 10 | -72.1093 | 0.347 | -72.6398 | -71.589 |
| offset_b_mv | tt | 10 | 13.0948 | 3.05 | 8.89523 | 18.7273 |
| gain_b | tt | 10 | 0.917996 | 0.00163 | 0.913624 | 0.919556 |
| second_b_per_v | tt | 10 | -0.000603252 | 0.000598 | -0.00177007 | 0.000371247 |
| third_b_per_v2 | tt | 10 | -0.0108172 | 0.00459 | -0.0230366 | -0.00675269 |
| delay_b_ps | tt | 10 | -215.062 | 35.9 | -256.618 | -132.007 |
| memory_b_ppm | tt | 10 | -75.5796 | 55.9 | -154.985 | 16.8706 |
| hold_error_b_ppm | tt | 10 | 1.66825 | 5.04 | 3.12879e-08 | 16.0035 |
| slew_b_v_per_ns | tt | 10 | 0.174378 | 0.0101 | 0.158429 | 0.188037 |
| hold_tau_b_ns | tt | 10 | 1.92069 | 1.17 | 1.08811 | 4.81925 |
| feedthrough_b_db | tt | 10 | -71.9787 | 0.209 | -72.2231 | -71.6322 |
| skew_ps | tt | 10 | -1.92817 | 17.8 | -23.3978 | 36.716 |
| noise_ktc_uv | tt | 10 | 128.748 | 0 | 128.748 | 128.748 |
| noise_hold_uv | tt | 10 | 696.365 | 6.16 | 690.093 | 710.788 |
| noise_reset_uv | tt | 10 | 275.173 | 3.13 | 268.893 | 278.343 |
| noise_total_uv | tt | 10 | 1087.68 | 8.21 | 1070.94 | 1099.07 |
| poly_noise_ratio | tt | 10 | 1 | 5.27e-07 | 0.999999 | 1 |
| transient_seconds | tt | 10 | 135.377 | 8.07 | 124.58 | 149.17 |
| noise_seconds | tt | 10 | 8.27122 | 3.36 | 4.311 | 14.6875 |

Not run by this sign-off: channel, phases.
