# biaxial-sampler datasheet

biaxial-sampler is a two-channel time-interleaved sample-and-hold in SKY130, the front end of the baseband ADC in a duty-cycled radio receiver. It samples a 0.8 Vpp differential input at 40 MS/s with both channels taking turns, or at 20 MS/s on channel A alone, and it wakes from power-down within a microsecond so that the radio can sleep between packets.

Each channel is a cross-coupled, offset-compensated reset-opamp sample-and-hold ("1.2-V, 10-bit, 60-360 MS/s time-interleaved pipelined analog-to-digital converter in 0.18 um CMOS with minimised supply headroom", Sin, U and Martins, section 3.1). In track the input reaches the channel through a 2 kOhm resistor per side and is sampled on C1 against the reference Vr, while the OTA is reset in unity gain and stores its offset on C2. In hold a switch (S1) grounds the resistor's far end, C1 joins the OTA's virtual ground and its charge moves to the feedback capacitor C3. C2 now hangs from the other half's input node and cancels the share of the input that R and S1 leave there. C1, C2 and C3 are 0.5 pF each per side, and every switch is a low-threshold NMOS near ground. The OTA is a single-stage current-mirror amplifier with a switched-capacitor common-mode loop.

The held value is the differential output at the end of hold minus the differential output at the end of the reset before it. The next stage takes C_L times that difference as charge, so the OTA's offset drops out, and every gain, offset and SNDR figure below is taken on the held value.

A bias generator (constant-gm core with start-up) feeds both channels and makes Vr and Vg, and it raises bias_ok once the bias runs and the supply is high enough. Each channel's clock phases come from its own phase generator of kit logic cells, which gates the common clock with the channel's select and run signals. A SystemVerilog controller sequences the wake-up and raises valid. It is simulated from its RTL inside the ngspice transient (through d_cosim), and its routed netlist is timed at the kit's slow and fast corners. One channel is drawn, and the sign-off benches simulate both channels from its extraction.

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

The sign-off corners are tt (1.35 V, 27 C), ss_cold (1.25 V, 0 C, high resistors and capacitors), ss_hot (1.25 V, 70 C, high) and ff_hot (1.45 V, 70 C, low). The outputs are meant to hold at a mid-supply common mode, but at tt and the slow corners they sit lower, and the next stage must accept that. At tt the hold common mode was 550 mV, 125 mV below vdd/2, in the sample40 bench of the sign-off run of commit b15b84b (a preview, in which wake at ss_cold and model at ff_hot sample 8 were rerun on this branch).

## Modes

| en | speed | clk | Mode |
|---|---|---|---|
| low | either | either | Power-down. The bias is off, the clock is stopped at the pin, both channels are idle with every node at a rail, and valid is low |
| high | high | 40 MHz | 40 MS/s. The channels take turns, channel A first after valid |
| high | low | 20 MHz | 20 MS/s on channel A. Channel B is idle and sees no clock edge |

A channel samples on the falling edge of clk that ends its track. In 40 MS/s mode a channel tracks for about 12 ns of its own clock cycle and holds for about 37 ns, and in 20 MS/s mode channel A tracks and holds for about 24 ns each. A change of speed while en is high drops valid and restarts the wake-up sequence.

## Wake-up

The sequence after en rises, with the times of the wake bench at ss_cold in the sign-off run of commit b15b84b (a preview, in which wake at ss_cold and model at ff_hot sample 8 were rerun on this branch):

1. en reaches the bias generator through a kit buffer, and the clock gate at the pin starts passing clk.
2. The bias generator starts, and bias_ok rises once the core current, the headroom of the input pair and the switches, and the supply all read good. On a supply ramp with en high, bias_ok also waits for the supply, whose threshold lay between 1175 mV (1 ms ramp, ss_cold) and 1242 mV (10 us ramp, ff_hot) in the startup benches of the sign-off run of commit b15b84b (a preview, in which wake at ss_cold and model at ff_hot sample 8 were rerun on this branch).
3. The controller is held in reset while en and bias_ok are not both high. After the reset is released through two flip-flops, the channels start running 100 ns later, and valid rises 400 ns after that (4 and 16 clock cycles at 40 MS/s, 2 and 8 at 20 MS/s). valid rises on a falling clock edge that hands the next track to channel A.
4. At ss_cold the first sample within 0.1% of its settled value came 526 ns after en, and valid rose 800 ns after en, 274 ns after that sample.

valid falls as soon as en falls. After a slow supply ramp with en high the first valid sample still carries the OTA's supply sensitivity: on the wake bench's 10 us ramp it was 1.54% off its settled value at ff_hot and 0.27% at tt, against 0.1%. A fast ramp (0.1 us) leaves the first valid sample within 0.0011% at ff_hot.

## Input load

The input is not a high-impedance port. Each side sees R plus S1 (2 kOhm and about 50 Ohm) to ground through every channel that holds or is idle. While the sampler runs, one channel holds or is idle while the other tracks, so at the sampling instant each side sees about 2 kOhm to ground, with the tracking channel's C1 (0.5 pF) behind R. In power-down both channels are idle and each side sees about 1 kOhm to ground. The source resistance and this load form a divider, so the held value falls short of the source voltage. With 100 Ohm per side the held value of a 0.4 V full-scale step reads 378 mV, about 5% low, in the settle bench at ss_cold of the sign-off run of commit b15b84b (a preview, in which wake at ss_cold and model at ff_hot sample 8 were rerun on this branch). The source must also drive this load, about 0.2 mA into each side at full scale while the sampler runs. In power-down a source that keeps its 0.25 V common mode drives about 0.25 mA into each side through the two channels' resistors, and that current is not part of the sampler's own supply current. Both figures follow from R and are not simulated.

## Rows of the specification

The figures below come from the sign-off run of commit b15b84b (a preview, in which wake at ss_cold and model at ff_hot sample 8 were rerun on this branch), `signoff run signoff/sampler.toml`, and are generated by `make datasheet` (python3 -m sampler.datasheet) from the logs that it left. Each row gives the worst figure over its corners and where it lies. The extracted column holds the figures of benches that simulate the drawn channel from its extraction, with the other analog blocks as schematics. Where a bench has no drawn cell its figure is a schematic one, and the rows sndr, sfdr, model_agreement are judged on the Python model, fitted to transistor runs of the extracted channels. n/a marks a column that does not apply to a row.

The schematic sweep (`signoff sim CONFIG BENCH --schematic`) was not run for this datasheet, so the schematic column reads "not run" wherever the sign-off run itself is not a schematic one.

| Row | Limit | Schematic | Extracted channel | Model | Status |
|---|---|---|---|---|---|
| Held output within 0.1% of its final value at end of hold, full-scale step, 40 MS/s; the final value is the settled held value of the same channel, so reset memory counts too (extracted once drawn) | at most 0.1 % | not run | 0.075128 at ff_hot | n/a | met on the extracted channel |
| Feedthrough into a holding channel, 9 MHz full-scale input (extracted once drawn) | at most -40 dB | not run | -68.362 at ss_cold | n/a | met on the extracted channel |
| Channel-to-channel offset difference of the held charge, untrimmed, mean plus and minus three sigma | at least -1.5, at most 1.5 mV | not run | -11.77 to 12.432 at tt, 3sigma of 30 samples | n/a | missed on the extracted channel |
| Enable to the first sample within 0.1%, after which every sample of both channels stays within 0.1% (extracted once drawn) | at most 1000 ns | not run | 525.89 at ss_cold | n/a | met on the extracted channel |
| Supply power in 40 MS/s mode, 9 MHz full-scale input | at most 3.5 mW | not run | 2.8667 at tt | n/a | met on the extracted channel |
| Supply current in power-down, from a transient | at most 5 uA | not run | 3.9881 at ff_hot | n/a | met on the extracted channel |
| SNDR at 40 MS/s, 9 MHz full-scale input, Python model, mean minus three sigma over mismatch samples, every corner | at least 48 dB | not run | n/a | 30.598 at ff_hot, 3sigma of 10 samples | missed on the model |
| SFDR at 40 MS/s, 9 MHz full-scale input, Python model, mean minus three sigma over mismatch samples, every corner | at least 55 dB | not run | n/a | 23.915 at ss_cold, 3sigma of 10 samples | missed on the model (stretch) |
| Enable to the first sample within 0.1% | at most 300 ns | not run | 525.89 at ss_cold | n/a | missed on the extracted channel (stretch) |
| Whole circuit, 40 MS/s, SNDR of a 64-sample coherent record of held values, transistors, typical corner | at least 48 dB | not run | 68.756 at tt | n/a | met on the extracted channel |
| Whole circuit, 40 MS/s, SNDR of a 64-sample coherent record of held values, transistors, every corner | at least 48 dB | not run | 55.058 at ff_hot | n/a | met on the extracted channel |
| Whole circuit, 20 MS/s on one channel, SNDR of a 32-sample coherent record of held values, transistors | at least 48 dB | not run | 54.96 at ff_hot | n/a | met on the extracted channel |
| Edges on the switch gates of the powered-down channel in 20 MS/s mode | at most 0 | not run | 0 at tt | n/a | met on the extracted channel |
| Held-value error of the first sample flagged valid, against the settled value, after enable and after a supply ramp with enable high | at most 0.1 % | not run | 1.5409 at ff_hot | n/a | missed on the extracted channel |
| Internal nodes not held within 50 mV of a rail in power-down | at most 0 | not run | 0 at tt | n/a | met on the extracted channel |
| OTA differential loop phase margin, worse of the hold and reset configurations, with its real loads | at least 60 deg | 62.934 at ff_hot | n/a | n/a | met on the schematic |
| Common-mode loop phase margin, worse of the hold and reset configurations | at least 45 deg | 54.294 at ss_cold | n/a | n/a | met on the schematic |
| Bias current within 1% of its final value after enable, and after a supply ramp with enable high | at most 400 ns | 167.61 at ss_cold | n/a | n/a | met on the schematic |
| Held-value error on a full-scale step, Python model against the transistor circuit | at most 0.3 mV | not run | n/a | 0.076118 at ss_hot | met on the model |
| OTA DC gain in hold over +-0.2 V of output swing, so that the held value keeps its gain as the supply moves | at least 60 dB | 41.644 at ff_hot | n/a | n/a | missed on the schematic |
| OTA DC gain at the reset level, which sets how much offset the reset stores | at least 40 dB | 25.614 at ss_hot | n/a | n/a | missed on the schematic |
| Hold common mode of both channels against vdd/2, 40 MS/s | at most 25 mV | not run | 125.26 at ss_cold | n/a | missed on the extracted channel |
| Hold common mode of channel A against vdd/2, 20 MS/s with channel B idle | at most 25 mV | not run | 122.62 at ss_cold | n/a | missed on the extracted channel |
| Track pulses of channel A beyond one every second clock cycle over the 64-cycle record | at most 0 | not run | 0 at tt | n/a | met on the extracted channel |
| Track pulses of channel B beyond one every second clock cycle over the 64-cycle record | at most 0 | not run | 0 at tt | n/a | met on the extracted channel |
| The first sample after valid rises is channel A's | at least 1 | not run | 1 at tt | n/a | met on the extracted channel |
| Time from the first settled sample to valid, after enable | at least 100 ns | not run | 274.32 at ss_cold | n/a | met on the extracted channel |
| Time from the first settled sample to valid, after a 0.1 us supply ramp with enable high | at least 100 ns | not run | 274.29 at ss_cold | n/a | met on the extracted channel |
| Held-value error of the first sample flagged valid, against the settled value, after a 0.1 us supply ramp with enable high (40 MS/s) | at most 0.1 % | not run | 0.0011116 at ff_hot | n/a | met on the extracted channel |
| Phase margin of the Vr buffer's loop, worst of both channels in track, one in track and none, with the channels' switched C1 load | at least 45 deg | not run | 78.512 at ss_cold | n/a | met |
| Edges of bias_ok on a 1 ms supply ramp with enable high | at least 1, at most 1 | 1 at tt | n/a | n/a | met on the schematic |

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

Output spectrum of the model at ff_hot, mismatch sample 8, the sndr row's worst corner and sample (SNDR 34.78 dB), with noise, rebuilt from the fitted channels of spec/model/ff_hot_sample_8 in the sign-off run of commit b15b84b (a preview, in which wake at ss_cold and model at ff_hot sample 8 were rerun on this branch).

![sample40_tt.png](sample40_tt.png)

Held outputs of both channels in the first 400 ns after valid, 40 MS/s, 9.375 MHz full-scale input, from spec/sample40/tt in the sign-off run of commit b15b84b (a preview, in which wake at ss_cold and model at ff_hot sample 8 were rerun on this branch).

![settle_ff_hot.png](settle_ff_hot.png)

Full-scale step at ff_hot, the settling row's worst corner. Above, the input and both outputs. Below, the first hold after the step against the settled held value of the same channel, with the 0.1% limits; the dot is the value that the next stage reads (0.0751%). From spec/settle/ff_hot in the sign-off run of commit b15b84b (a preview, in which wake at ss_cold and model at ff_hot sample 8 were rerun on this branch).

![wake_ss_cold.png](wake_ss_cold.png)

Wake-up at ss_cold: en rises at 20 ns, bias_ok follows once the bias is up, the first sample within 0.1% comes 526 ns after en and valid 800 ns after it. The dots are the held values. From spec/wake/ss_cold in the sign-off run of commit b15b84b (a preview, in which wake at ss_cold and model at ff_hot sample 8 were rerun on this branch).

![offset_tt.png](offset_tt.png)

Offset difference of the held values of channels A and B over 30 mismatch samples at tt, with their mean and mean plus and minus three sigma, from spec/offset/tt_sample_N in the sign-off run of commit b15b84b (a preview, in which wake at ss_cold and model at ff_hot sample 8 were rerun on this branch).

![sh_channel_layout.png](sh_channel_layout.png)

Layout of one channel (sh_channel), drawn by layout/sh_channel.py and pictured by layout/snapshot.py from build/layout/sh_channel.gds, the layout that the sign-off run of commit b15b84b (a preview, in which wake at ss_cold and model at ff_hot sample 8 were rerun on this branch) extracted.

## Flip-flop leakage in power-down

The controller runs as an Icarus model inside the transient (d_cosim), so its flip-flops draw nothing in the simulation and the power-down current leaves their leakage out. This estimate takes it from the kit's Liberty. The routed controller (build/flow/results/sky130hd/controller/base/6_final.v, written by `make flow`, which the flow bench runs) holds 16 flip-flops:

| Cell | Count | Leakage, worst state (nW) | Leakage, state average (nW) |
|---|---|---|---|
| sky130_fd_sc_hd__dfrtn_1 | 16 | 25.7 | 20.7 |

The leakage figures are those of sky130_fd_sc_hd__ff_100C_1v65.lib (100 C, 1.65 V), the kit's fast view nearest to the ff_hot corner (70 C, 1.45 V). Leakage grows with temperature and supply, so the estimate lies above the figure at that corner. At 1.65 V the flip-flops draw 0.249 uA in their worst leakage state (0.201 uA on the state average), and the whole routed block, with its gates and buffers, 0.617 uA in the same way. The powerdown bench measured 3.9881 uA for the rest of the circuit at ff_hot, so the flip-flops bring it to 4.24 uA and the whole block to 4.61 uA, against the row's limit of at most 5 uA.

## Bench figures by corner

Each bench's figures come from its run.log, post.log or command.log. A blank cell means that the run at that corner printed no such figure. Extracted cells in this run: sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__clkinv_2, sky130_fd_sc_hd__dfrbp_1, sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4.

### sample40

From `benches/sample40.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| sndr_db | 68.7563 | 70.9216 | 60.8711 | 55.0579 |
| sfdr_db | 69.1374 | 71.4107 | 61.163 | 56.015 |
| power_mw | 2.86673 | 2.00156 | 2.46447 | 4.39789 |
| valid_ns | 693.967 | 820.259 | 769.6 | 618.587 |
| first_valid_is_a | 1 | 1 | 1 | 1 |
| extra_phi1_a | 0 | 0 | 0 | 0 |
| extra_phi1_b | 0 | 0 | 0 | 0 |
| skew_ps | 0.0114332 | 0.121108 | 0.092065 | 0.039109 |
| hold_cm_a_mv | 550.423 | 499.742 | 520.26 | 723.48 |
| hold_cm_b_mv | 550.438 | 499.842 | 520.196 | 723.674 |
| hold_cm_error_mv | 124.577 | 125.258 | 104.804 | 1.5201 |
| vr_mv | 325.136 | 321.184 | 313.702 | 335.264 |
| vg_mv | 248.433 | 227.184 | 228.372 | 268.532 |

### sample20

From `benches/sample20.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| sndr_db | 68.8112 | 72.4636 | 61.6433 | 54.9601 |
| sfdr_db | 69.3982 | 73.2059 | 61.7356 | 55.9699 |
| idle_edges | 0 | 0 | 0 | 0 |
| power_mw | 1.5827 | 1.10703 | 1.35566 | 2.41545 |
| hold_cm_a_mv | 562.244 | 502.383 | 523.677 | 730.127 |
| hold_cm_error_mv | 112.756 | 122.617 | 101.323 | 5.12674 |
| vr_mv | 324.777 | 320.976 | 313.215 | 333.595 |
| vg_mv | 249.414 | 228.13 | 229.245 | 268.875 |

### settle

From `benches/settle.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| error_pct | 0.0124349 | 0.0675219 | 0.0614267 | 0.0751281 |
| hold_error_pct | 0.00341598 | 0.00610419 | 0.00186883 | 0.042472 |
| memory_error_pct | 0.0158509 | 0.073626 | 0.0595579 | 0.0326561 |
| final_mv | 379.307 | 378.425 | 378.288 | 373.591 |
| channel_b | 1 | 0 | 0 | 0 |

### wake

From `benches/wake.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| en_time_ns | 374.001 | 525.891 | 449.974 | 323.45 |
| en_valid_ns | 673.914 | 800.21 | 749.557 | 598.54 |
| en_valid_error_pct | 0.000661433 | 0.00019642 | 0.000178631 | 0.000340869 |
| en_margin_ns | 299.913 | 274.319 | 299.583 | 275.09 |
| ramp_slow_time_ns | -18.3892 | 33.5835 | 32.5929 | 31.0139 |
| ramp_slow_valid_ns | -268.43 | 282.756 | 282.099 | -718.798 |
| ramp_slow_valid_error_pct | 0.266851 | 0.00060531 | 0.000269254 | 1.54094 |
| ramp_slow_margin_ns | -250.04 | 249.172 | 249.506 | -749.812 |
| time_ns | 374.001 | 525.891 | 449.974 | 323.45 |
| valid_error_pct | 0.266851 | 0.00060531 | 0.000269254 | 1.54094 |
| valid_margin_ns | -250.04 | 249.172 | 249.506 | -749.812 |

### wake_ramp

From `benches/wake_ramp.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ramp_fast_time_ns | 345.052 | 521.942 | 421.026 | 294.502 |
| ramp_fast_valid_ns | 644.965 | 796.236 | 720.608 | 569.587 |
| ramp_fast_valid_error_pct | 0.000304634 | 8.57567e-06 | 0.00014062 | 0.00111163 |
| ramp_fast_margin_ns | 299.913 | 274.294 | 299.582 | 275.086 |
| valid_error_pct | 0.000304634 | 8.57567e-06 | 0.00014062 | 0.00111163 |
| valid_margin_ns | 299.913 | 274.294 | 299.582 | 275.086 |

### powerdown

From `benches/powerdown.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| clock_running_current_ua | 0.486654 | 0.426147 | 0.476058 | 3.98809 |
| clock_running_floating_nodes | 0 | 0 | 0 | 0 |
| clock_stopped_current_ua | 0.0288926 | 0.00320678 | 0.0489769 | 3.49566 |
| clock_stopped_floating_nodes | 0 | 0 | 0 | 0 |
| current_ua | 0.486654 | 0.426147 | 0.476058 | 3.98809 |
| floating_nodes | 0 | 0 | 0 | 0 |

### feedthrough

From `benches/feedthrough.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__clkinv_2, sky130_fd_sc_hd__dfrbp_1, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ratio_a_db | -71.3204 | -68.3621 | -68.8229 | -70.9014 |
| ratio_b_db | -71.6554 | -72.1237 | -71.3979 | -71.3478 |
| ratio_db | -71.3204 | -68.3621 | -68.8229 | -70.9014 |
| input_amplitude_mv | 364.326 | 367.796 | 368.91 | 359.912 |

### offset

From `benches/offset.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__clkinv_2, sky130_fd_sc_hd__dfrbp_1, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

Mismatch samples:

| Figure | Corner | Samples | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|---|
| difference_mv | tt | 30 | 0.330842 | 4.03 | -5.89197 | 10.2579 |
| held_a_mv | tt | 30 | 12.7468 | 3.06 | 7.79902 | 18.7518 |
| held_b_mv | tt | 30 | 12.4159 | 3.07 | 3.22093 | 18.408 |
| reset_a_mv | tt | 30 | 1.79064 | 6.46 | -9.28403 | 11.6864 |
| reset_b_mv | tt | 30 | 0.684099 | 6.99 | -16.6174 | 15.4062 |

### loop

From `benches/loop.sp`. Netlist: schematic.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| fhd | 1.242405e+08 | 9.686817e+07 | 1.017591e+08 | 1.468512e+08 |
| fhc | 2.843306e+07 | 2.425288e+07 | 2.361898e+07 | 3.052213e+07 |
| frd | 1.679359e+08 | 1.317090e+08 | 1.350590e+08 | 1.957730e+08 |
| frc | 6.800394e+07 | 5.622487e+07 | 5.048369e+07 | 7.428441e+07 |
| pmhd | -1.058745e+02 | -1.030608e+02 | -1.034610e+02 | -1.125775e+02 |
| pmhc | -1.073969e+02 | -1.116265e+02 | -1.068704e+02 | -9.879012e+01 |
| pmrd | -1.080721e+02 | -1.037592e+02 | -1.019224e+02 | -1.170659e+02 |
| pmrc | -1.202294e+02 | -1.257060e+02 | -1.055000e+02 | -1.094550e+02 |
| ar | 3.198764e+01 | 3.260527e+01 | 2.561447e+01 | 3.083315e+01 |
| gm | 3.394606e-03 | 2.937476e-03 | 3.100352e-03 | 3.730440e-03 |
| t0hd | 3.767761e+01 | 3.744756e+01 | 3.702688e+01 | 3.359423e+01 |
| t0hc | 2.557357e+01 | 2.636139e+01 | 2.507554e+01 | 2.038043e+01 |
| t0rd | 3.198764e+01 | 3.260527e+01 | 2.561447e+01 | 3.083315e+01 |
| t0rc | 1.891378e+01 | 2.062215e+01 | 1.228506e+01 | 1.621311e+01 |
| ah | 4.518495e+01, 4.714042e+01, 4.770323e+01, 4.714042e+01, 4.518495e+01 | 4.559501e+01, 4.708380e+01, 4.743811e+01, 4.708380e+01, 4.559501e+01 | 4.299397e+01, 4.604672e+01, 4.702284e+01, 4.604672e+01, 4.299397e+01 | 4.164350e+01, 4.296329e+01, 4.366459e+01, 4.296329e+01, 4.164350e+01 |
| hold_gain_minus_0p2_v_db | 45.185 | 45.595 | 42.994 | 41.6435 |
| hold_gain_minus_0p1_v_db | 47.1404 | 47.0838 | 46.0467 | 42.9633 |
| hold_gain_zero_v_db | 47.7032 | 47.4381 | 47.0228 | 43.6646 |
| hold_gain_plus_0p1_v_db | 47.1404 | 47.0838 | 46.0467 | 42.9633 |
| hold_gain_plus_0p2_v_db | 45.185 | 45.595 | 42.994 | 41.6435 |
| dm_phase_margin_deg | 71.9279 | 76.2408 | 76.539 | 62.9341 |
| cm_phase_margin_deg | 59.7706 | 54.294 | 73.1296 | 70.545 |
| dm_phase_margin_hold_deg | 74.1255 | 76.9392 | 76.539 | 67.4225 |
| dm_phase_margin_reset_deg | 71.9279 | 76.2408 | 78.0776 | 62.9341 |
| cm_phase_margin_hold_deg | 72.6031 | 68.3735 | 73.1296 | 81.2099 |
| cm_phase_margin_reset_deg | 59.7706 | 54.294 | 74.5 | 70.545 |
| hold_gain_db | 45.185 | 45.595 | 42.994 | 41.6435 |
| reset_gain_db | 31.9876 | 32.6053 | 25.6145 | 30.8331 |
| gm_ms | 3.39461 | 2.93748 | 3.10035 | 3.73044 |
| ota_current_ua | 913.309 | 693.075 | 862.045 | 1304.1 |
| dm_crossover_hold_mhz | 124.24 | 96.8682 | 101.759 | 146.851 |
| dm_crossover_reset_mhz | 167.936 | 131.709 | 135.059 | 195.773 |
| cm_crossover_hold_mhz | 28.4331 | 24.2529 | 23.619 | 30.5221 |
| cm_crossover_reset_mhz | 68.0039 | 56.2249 | 50.4837 | 74.2844 |

### startup

From `benches/startup.sp`. Netlist: extracted sky130_fd_sc_hd__buf_2; schematic bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ia_final | 1.965469e+01 | 1.531316e+01 | 1.863346e+01 | 2.662214e+01 |
| ib_final | 1.965473e+01 | 1.531329e+01 | 1.863357e+01 | 2.662217e+01 |
| ic_final | 1.965476e+01 | 1.531334e+01 | 1.863362e+01 | 2.662220e+01 |
| t0_a | 1.000200e-06 | 1.000332e-06 | 1.000295e-06 | 1.000152e-06 |
| t0_b | 2.990000e-07 | 2.990000e-07 | 2.990000e-07 | 2.990000e-07 |
| t0_c | 1.010000e-05 | 1.010000e-05 | 1.010000e-05 | 1.010000e-05 |
| ts_a | 1.113429e-06 | 1.167946e-06 | 1.146997e-06 | 1.100316e-06 |
| ts_b | 3.912908e-07 | 4.481150e-07 | 4.287682e-07 | 3.671218e-07 |
| ts_c | 9.539238e-06 | 9.862939e-06 | 9.831206e-06 | 9.492946e-06 |
| vr_v | 3.292415e-01 | 3.265480e-01 | 3.178051e-01 | 3.339651e-01 |
| vg_v | 2.483994e-01 | 2.264223e-01 | 2.273182e-01 | 2.680025e-01 |
| current_ua | 1.841898e+02, 184.19 | 1.449344e+02, 144.934 | 1.629629e+02, 162.963 | 2.413787e+02, 241.379 |
| pd_current_ua | 6.535849e-04, 0.000653585 | 2.832827e-05, 2.83283E-05 | 1.060010e-03, 0.00106001 | 7.345925e-02, 0.0734593 |
| tok_a | 1.104498e-06 | 1.240966e-06 | 1.173757e-06 | 1.027851e-06 |
| tok_b | 3.863885e-07 | 5.257990e-07 | 4.571853e-07 | 3.057623e-07 |
| tok_c | 9.198806e-06 | 9.770494e-06 | 9.775653e-06 | 8.767734e-06 |
| vdd_ok_fast | 1.350000e+00 | 1.250000e+00 | 1.250000e+00 | 1.450000e+00 |
| vdd_ok | 1.214839e+00 | 1.196312e+00 | 1.196957e+00 | 1.242321e+00 |
| time_ns | 113.229 | 167.614 | 146.702 | 100.164 |
| time_en_ns | 113.229 | 167.614 | 146.702 | 100.164 |
| time_ramp_fast_ns | 92.2908 | 149.115 | 129.768 | 68.1218 |
| time_ramp_slow_ns | 0 | 0 | 0 | 0 |
| ib_ua | 19.6547 | 15.3132 | 18.6335 | 26.6221 |
| vr_mv | 329.242 | 326.548 | 317.805 | 333.965 |
| vg_mv | 248.399 | 226.422 | 227.318 | 268.003 |
| bias_ok_vdd_fast_mv | 1350 | 1250 | 1250 | 1450 |
| bias_ok_vdd_mv | 1214.84 | 1196.31 | 1196.96 | 1242.32 |
| bias_ok_edges_en | 1 | 1 | 1 | 1 |
| bias_ok_edges_fast | 1 | 1 | 1 | 1 |
| bias_ok_edges_slow | 1 | 1 | 1 | 1 |
| bias_ok_early_ns | 340.432 | 92.445 | 55.553 | 725.212 |
| bias_ok_early_en_ns | 8.931 |  |  | 72.465 |

### startup_slow

From `benches/startup_slow.sp`. Netlist: schematic.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tok | 8.968821e-04 | 9.496915e-04 | 9.523876e-04 | 8.577401e-04 |
| vdd_ok | 1.197291e+00 | 1.174614e+00 | 1.177984e+00 | 1.229223e+00 |
| ia_final | 1.965472e+01 | 1.531329e+01 | 1.863356e+01 | 2.662217e+01 |
| ia_ok | 1.911107e+01 | 1.473258e+01 | 1.817306e+01 | 2.583104e+01 |
| bias_ok_vdd_mv | 1197.29 | 1174.61 | 1177.98 | 1229.22 |
| bias_ok_edges | 1 | 1 | 1 | 1 |
| ib_at_ok_pct | 97.234 | 96.2078 | 97.5287 | 97.0283 |

### vr_loop

From `benches/vr_loop.sp`. Netlist: extracted sh_channel; schematic sh_ota, sh_cmfb.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| vr_track_mv | 324.381 | 320.747 | 312.696 | 331.849 |
| phase_margin_deg_both | 78.6805 | 78.5123 | 78.6314 | 82.6182 |
| unity_gain_mhz_both | 3.46357 | 2.91987 | 2.70738 | 3.05866 |
| gain_margin_db_both | 56.6996 | 56.9201 | 57.708 | 59.4183 |
| dc_gain_db_both | 49.2152 | 55.8403 | 48.1222 | 35.7585 |
| phase_margin_deg_one | 80.0101 | 79.9104 | 79.9637 | 83.4806 |
| unity_gain_mhz_one | 3.49864 | 2.9459 | 2.73558 | 3.10045 |
| gain_margin_db_one | 56.0121 | 56.3079 | 57.1062 | 58.6424 |
| dc_gain_db_one | 49.2154 | 55.8411 | 48.1225 | 35.7586 |
| phase_margin_deg_none | 81.4 | 81.3641 | 81.3583 | 84.3969 |
| unity_gain_mhz_none | 3.53284 | 2.9709 | 2.76319 | 3.14288 |
| gain_margin_db_none | 55.2196 | 55.6176 | 56.4302 | 57.732 |
| dc_gain_db_none | 49.2156 | 55.8419 | 48.1227 | 35.7586 |
| phase_margin_deg | 78.6805 | 78.5123 | 78.6314 | 82.6182 |
| gain_margin_db | 55.2196 | 55.6176 | 56.4302 | 57.732 |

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
| sndr_db | 47.5171 | 48.5677 | 47.1202 | 45.6171 |
| sfdr_db | 71.609 | 71.6143 | 61.5508 | 55.9484 |
| sndr_noiseless_db | 69.0279 | 68.8463 | 60.4657 | 54.3803 |
| sfdr_noiseless_db | 69.3865 | 72.0675 | 60.7336 | 55.465 |
| agreement_mv | 0.0509896 | 0.0310639 | 0.0761176 | 0.0220787 |
| step_model_error_mv | 0.0509896 | -0.0310639 | 0.0761176 | 0.0220787 |
| step_error_mv | 0.0351404 | 0.306131 | 0.225981 | 0.251142 |
| step_error_model_mv | 0.0878995 | 0.348104 | 0.26757 | -0.0203941 |
| step_channel_b | 0 | 0 | 0 | 0 |
| drift_tau_ns | 137.806 | 34.7266 | 41.9245 | 77.7438 |
| offset_a_mv | 12.5119 | 9.18526 | 9.97806 | 18.3133 |
| gain_a | 0.918397 | 0.923834 | 0.924668 | 0.896591 |
| second_a_per_v | -0.00039341 | -0.000384494 | -0.00101322 | -0.00367458 |
| third_a_per_v2 | -0.00783875 | -0.00682549 | -0.0215619 | -0.03777 |
| delay_a_ps | -223.595 | 736.306 | 66.8404 | -322.82 |
| memory_a_ppm | -119.831 | -471.574 | -363.124 | 28.6334 |
| hold_error_a_ppm | 0.00122642 | 0.0129767 | 0.0115266 | 12.6341 |
| slew_a_v_per_ns | 0.175828 | 0.131417 | 0.135646 | 0.180059 |
| hold_tau_a_ns | 1.8085 | 1.78698 | 1.80805 | 4.52617 |
| feedthrough_a_db | -72.0096 | -72.9275 | -71.3496 | -69.2639 |
| offset_b_mv | 12.517 | 9.1983 | 9.97418 | 18.3133 |
| gain_b | 0.918384 | 0.923572 | 0.924585 | 0.896399 |
| second_b_per_v | -0.000370515 | -0.000196126 | -0.000894864 | -0.00418785 |
| third_b_per_v2 | -0.00772353 | -0.00467523 | -0.0207956 | -0.0373642 |
| delay_b_ps | -225.201 | 744.858 | 70.4625 | -327.764 |
| memory_b_ppm | -98.3645 | -481.814 | -358.955 | -84.3329 |
| hold_error_b_ppm | 1.10592e-06 | 0.00857039 | 0.00367335 | 18.8945 |
| slew_b_v_per_ns | 0.174714 | 0.132032 | 0.13604 | 0.18037 |
| hold_tau_b_ns | 1.24633 | 1.73592 | 1.67498 | 5.23496 |
| feedthrough_b_db | -71.9937 | -72.9488 | -71.3223 | -69.68 |
| skew_ps | 1.60578 | -8.55215 | -3.62213 | 4.9437 |
| noise_ktc_uv | 128.748 | 122.821 | 137.662 | 137.662 |
| noise_hold_uv | 697.044 | 601.812 | 694.577 | 813.197 |
| noise_reset_uv | 274.768 | 249.55 | 291.204 | 307.028 |
| noise_total_uv | 1087.16 | 968.369 | 1124.54 | 1236.38 |
| poly_noise_ratio | 1 | 1 | 1 | 1 |
| transient_seconds | 61.5391 | 72.5064 | 57.806 | 61.5677 |
| noise_seconds | 3.80752 | 4.55652 | 5.05228 | 1.88027 |

Mismatch samples:

| Figure | Corner | Samples | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|---|
| sndr_db | ff_hot | 10 | 39.3292 | 2.91 | 34.7837 | 43.8788 |
| sfdr_db | ff_hot | 10 | 41.506 | 3.99 | 35.624 | 48.3651 |
| sndr_noiseless_db | ff_hot | 10 | 40.6806 | 3.84 | 35.1614 | 47.6429 |
| sfdr_noiseless_db | ff_hot | 10 | 41.5251 | 4.02 | 35.6425 | 48.4309 |
| agreement_mv | ff_hot | 10 | 0.0393427 | 0.039 | 0.000207875 | 0.109889 |
| step_model_error_mv | ff_hot | 10 | 0.0300969 | 0.0472 | -0.0376493 | 0.109889 |
| step_error_mv | ff_hot | 10 | 0.240556 | 0.134 | 0.0338493 | 0.461262 |
| step_error_model_mv | ff_hot | 10 | -0.0188093 | 0.0461 | -0.0827094 | 0.070639 |
| step_channel_b | ff_hot | 10 | 0 | 0 | 0 | 0 |
| drift_tau_ns | ff_hot | 10 | 75.5753 | 6.3 | 67.2604 | 89.3018 |
| offset_a_mv | ff_hot | 10 | 19.0074 | 3.39 | 13.598 | 23.0523 |
| gain_a | ff_hot | 10 | 0.896265 | 0.00518 | 0.889387 | 0.904185 |
| second_a_per_v | ff_hot | 10 | -0.00367236 | 0.00152 | -0.0065218 | -0.00158435 |
| third_a_per_v2 | ff_hot | 10 | -0.0350896 | 0.00681 | -0.0421583 | -0.0226394 |
| delay_a_ps | ff_hot | 10 | -320.574 | 12.5 | -337.284 | -298.383 |
| memory_a_ppm | ff_hot | 10 | 26.5671 | 64.6 | -98.4761 | 116.223 |
| hold_error_a_ppm | ff_hot | 10 | 38.534 | 65.6 | 5.61839e-08 | 219.094 |
| slew_a_v_per_ns | ff_hot | 10 | 0.181635 | 0.00994 | 0.166752 | 0.197344 |
| hold_tau_a_ns | ff_hot | 10 | 4.22551 | 1.71 | 1.18665 | 7.41434 |
| feedthrough_a_db | ff_hot | 10 | -69.325 | 0.445 | -70.0716 | -68.8332 |
| offset_b_mv | ff_hot | 10 | 17.9359 | 4.48 | 10.0462 | 23.3722 |
| gain_b | ff_hot | 10 | 0.8964 | 0.00671 | 0.88136 | 0.904018 |
| second_b_per_v | ff_hot | 10 | -0.0037295 | 0.00168 | -0.00615593 | -0.000732723 |
| third_b_per_v2 | ff_hot | 10 | -0.0338107 | 0.006 | -0.0399356 | -0.0230496 |
| delay_b_ps | ff_hot | 10 | -324.667 | 13.6 | -341.013 | -302.334 |
| memory_b_ppm | ff_hot | 10 | -67.5281 | 58.1 | -156.695 | 12.732 |
| hold_error_b_ppm | ff_hot | 10 | 60.4291 | 88 | 0.319532 | 216.993 |
| slew_b_v_per_ns | ff_hot | 10 | 0.178704 | 0.0101 | 0.159819 | 0.195043 |
| hold_tau_b_ns | ff_hot | 10 | 4.85063 | 2.13 | 2.77878 | 9.25355 |
| feedthrough_b_db | ff_hot | 10 | -69.7398 | 0.445 | -70.6559 | -69.224 |
| skew_ps | ff_hot | 10 | 4.09252 | 8.44 | -11.0821 | 17.7534 |
| noise_ktc_uv | ff_hot | 10 | 137.662 | 0 | 137.662 | 137.662 |
| noise_hold_uv | ff_hot | 10 | 814.038 | 8.48 | 805.731 | 826.717 |
| noise_reset_uv | ff_hot | 10 | 306.32 | 4.04 | 301.338 | 314.072 |
| noise_total_uv | ff_hot | 10 | 1235.38 | 11.7 | 1223.11 | 1260.51 |
| poly_noise_ratio | ff_hot | 10 | 1 | 7.07e-07 | 0.999998 | 1 |
| transient_seconds | ff_hot | 10 | 43.2079 | 3.29 | 39.3182 | 50.6794 |
| noise_seconds | ff_hot | 10 | 4.26131 | 1.27 | 2.22498 | 6.27904 |
| sndr_db | ss_cold | 10 | 42.3851 | 3.67 | 37.9072 | 48.218 |
| sfdr_db | ss_cold | 10 | 45.5683 | 7.22 | 38.6782 | 60.633 |
| sndr_noiseless_db | ss_cold | 10 | 44.8458 | 6.63 | 38.3158 | 58.6959 |
| sfdr_noiseless_db | ss_cold | 10 | 45.4951 | 7.08 | 38.6982 | 60.269 |
| agreement_mv | ss_cold | 10 | 0.058697 | 0.0547 | 0.0122603 | 0.180107 |
| step_model_error_mv | ss_cold | 10 | -0.0347326 | 0.0741 | -0.180107 | 0.119822 |
| step_error_mv | ss_cold | 10 | 0.312429 | 0.387 | -0.129701 | 1.15614 |
| step_error_model_mv | ss_cold | 10 | 0.418664 | 0.266 | 0.217179 | 1.04013 |
| step_channel_b | ss_cold | 10 | 0 | 0 | 0 | 0 |
| drift_tau_ns | ss_cold | 10 | 13.9078 | 4.59 | 9.60149 | 24.7173 |
| offset_a_mv | ss_cold | 10 | 10.0307 | 3.46 | 3.65156 | 14.0803 |
| gain_a | ss_cold | 10 | 0.923492 | 0.00161 | 0.920875 | 0.926027 |
| second_a_per_v | ss_cold | 10 | -0.000514843 | 0.000637 | -0.00178073 | 0.000551791 |
| third_a_per_v2 | ss_cold | 10 | -0.0109931 | 0.00809 | -0.0327899 | -0.00559394 |
| delay_a_ps | ss_cold | 10 | 738.544 | 67 | 628.546 | 833.589 |
| memory_a_ppm | ss_cold | 10 | -567.855 | 361 | -1413.12 | -294.402 |
| hold_error_a_ppm | ss_cold | 10 | 3.76351 | 4.9 | 0.000106629 | 12.3813 |
| slew_a_v_per_ns | ss_cold | 10 | 0.132052 | 0.00994 | 0.119924 | 0.149756 |
| hold_tau_a_ns | ss_cold | 10 | 2.43994 | 0.649 | 1.39335 | 3.28573 |
| feedthrough_a_db | ss_cold | 10 | -73.375 | 0.873 | -75.629 | -72.4931 |
| offset_b_mv | ss_cold | 10 | 9.37251 | 3.01 | 4.68414 | 13.1334 |
| gain_b | ss_cold | 10 | 0.923319 | 0.00128 | 0.921103 | 0.925081 |
| second_b_per_v | ss_cold | 10 | 0.000647995 | 0.00157 | -0.000723612 | 0.00423044 |
| third_b_per_v2 | ss_cold | 10 | -0.00538606 | 0.00993 | -0.0271434 | 0.00955188 |
| delay_b_ps | ss_cold | 10 | 746.133 | 105 | 612.229 | 952.121 |
| memory_b_ppm | ss_cold | 10 | -688.324 | 394 | -1523.22 | -210.132 |
| hold_error_b_ppm | ss_cold | 10 | 31.7361 | 54 | 7.74623e-05 | 159.853 |
| slew_b_v_per_ns | ss_cold | 10 | 0.130098 | 0.00544 | 0.122629 | 0.142196 |
| hold_tau_b_ns | ss_cold | 10 | 3.04274 | 1.5 | 1.36568 | 6.13584 |
| feedthrough_b_db | ss_cold | 10 | -73.2312 | 0.843 | -75.2727 | -72.4855 |
| skew_ps | ss_cold | 10 | -7.5894 | 74.5 | -118.531 | 114.208 |
| noise_ktc_uv | ss_cold | 10 | 122.821 | 0 | 122.821 | 122.821 |
| noise_hold_uv | ss_cold | 10 | 600.886 | 4.51 | 595.41 | 608.852 |
| noise_reset_uv | ss_cold | 10 | 248.797 | 5.9 | 239.213 | 257.242 |
| noise_total_uv | ss_cold | 10 | 966.118 | 13.6 | 941.35 | 982.425 |
| poly_noise_ratio | ss_cold | 10 | 1 | 6.99e-07 | 0.999998 | 1 |
| transient_seconds | ss_cold | 10 | 52.3471 | 7.38 | 44.3929 | 65.1019 |
| noise_seconds | ss_cold | 10 | 3.30225 | 0.296 | 2.97111 | 3.88931 |
| sndr_db | ss_hot | 10 | 41.088 | 3.17 | 36.3661 | 45.6151 |
| sfdr_db | ss_hot | 10 | 43.5327 | 5.3 | 36.8197 | 52.7674 |
| sndr_noiseless_db | ss_hot | 10 | 42.8997 | 4.72 | 36.7605 | 50.5135 |
| sfdr_noiseless_db | ss_hot | 10 | 43.5682 | 5.36 | 36.8202 | 53.0242 |
| agreement_mv | ss_hot | 10 | 0.0879283 | 0.0634 | 0.000355073 | 0.186497 |
| step_model_error_mv | ss_hot | 10 | 0.0538333 | 0.0969 | -0.17012 | 0.186497 |
| step_error_mv | ss_hot | 10 | 0.14251 | 0.2 | -0.263876 | 0.434183 |
| step_error_model_mv | ss_hot | 10 | 0.271375 | 0.0789 | 0.162074 | 0.390921 |
| step_channel_b | ss_hot | 10 | 0 | 0 | 0 | 0 |
| drift_tau_ns | ss_hot | 10 | 121.683 | 309 | 6.23957 | 999.991 |
| offset_a_mv | ss_hot | 10 | 10.8081 | 3.88 | 3.55763 | 15.3642 |
| gain_a | ss_hot | 10 | 0.924417 | 0.00149 | 0.922221 | 0.926657 |
| second_a_per_v | ss_hot | 10 | -0.00137989 | 0.00176 | -0.00337168 | 0.00209402 |
| third_a_per_v2 | ss_hot | 10 | -0.0310337 | 0.0157 | -0.0729429 | -0.0202329 |
| delay_a_ps | ss_hot | 10 | 68.7799 | 62.8 | -21.605 | 166.973 |
| memory_a_ppm | ss_hot | 10 | -369.068 | 107 | -531.584 | -220.08 |
| hold_error_a_ppm | ss_hot | 10 | 4.68516 | 8.51 | 0.000580314 | 27.4821 |
| slew_a_v_per_ns | ss_hot | 10 | 0.136635 | 0.00772 | 0.128216 | 0.151001 |
| hold_tau_a_ns | ss_hot | 10 | 2.47165 | 0.719 | 1.51221 | 3.58118 |
| feedthrough_a_db | ss_hot | 10 | -72.077 | 1.45 | -75.6009 | -70.626 |
| offset_b_mv | ss_hot | 10 | 9.93679 | 3.48 | 4.35491 | 14.0186 |
| gain_b | ss_hot | 10 | 0.924733 | 0.00112 | 0.922919 | 0.926323 |
| second_b_per_v | ss_hot | 10 | -0.000582579 | 0.00156 | -0.00279578 | 0.00284695 |
| third_b_per_v2 | ss_hot | 10 | -0.029668 | 0.0143 | -0.0630852 | -0.018409 |
| delay_b_ps | ss_hot | 10 | 74.1937 | 72 | -25.2443 | 194.148 |
| memory_b_ppm | ss_hot | 10 | -361.8 | 93 | -503.73 | -213.385 |
| hold_error_b_ppm | ss_hot | 10 | 22.6595 | 37.2 | 0.00303287 | 95.1583 |
| slew_b_v_per_ns | ss_hot | 10 | 0.135544 | 0.00424 | 0.130125 | 0.145521 |
| hold_tau_b_ns | ss_hot | 10 | 3.01394 | 1.58 | 1.64223 | 5.82448 |
| feedthrough_b_db | ss_hot | 10 | -71.97 | 1.63 | -75.6862 | -70.3749 |
| skew_ps | ss_hot | 10 | -5.41376 | 38.7 | -69.1072 | 58.8823 |
| noise_ktc_uv | ss_hot | 10 | 137.662 | 0 | 137.662 | 137.662 |
| noise_hold_uv | ss_hot | 10 | 693.576 | 4.2 | 688.348 | 700.388 |
| noise_reset_uv | ss_hot | 10 | 290.784 | 7.71 | 279.744 | 302.321 |
| noise_total_uv | ss_hot | 10 | 1123.03 | 18.1 | 1096.55 | 1153.05 |
| poly_noise_ratio | ss_hot | 10 | 0.999999 | 6.99e-07 | 0.999998 | 1 |
| transient_seconds | ss_hot | 10 | 47.9834 | 4.88 | 42.3157 | 56.0527 |
| noise_seconds | ss_hot | 10 | 3.03953 | 0.741 | 2.18755 | 4.46382 |
| sndr_db | tt | 10 | 41.8342 | 3.28 | 37.1829 | 47.0896 |
| sfdr_db | tt | 10 | 44.6694 | 6.68 | 37.6318 | 60.4711 |
| sndr_noiseless_db | tt | 10 | 44.3622 | 6.18 | 37.6218 | 58.5046 |
| sfdr_noiseless_db | tt | 10 | 44.7795 | 6.95 | 37.6322 | 61.4737 |
| agreement_mv | tt | 10 | 0.0626272 | 0.053 | 0.0171294 | 0.203143 |
| step_model_error_mv | tt | 10 | 0.0626272 | 0.053 | 0.0171294 | 0.203143 |
| step_error_mv | tt | 10 | -0.0112631 | 0.0951 | -0.230952 | 0.0987715 |
| step_error_model_mv | tt | 10 | 0.0898367 | 0.073 | -0.00446191 | 0.18856 |
| step_channel_b | tt | 10 | 0 | 0 | 0 | 0 |
| drift_tau_ns | tt | 10 | 98.9712 | 56.6 | 55.8895 | 248.47 |
| offset_a_mv | tt | 10 | 13.1526 | 3.22 | 7.75713 | 17.5128 |
| gain_a | tt | 10 | 0.918114 | 0.00106 | 0.916764 | 0.919663 |
| second_a_per_v | tt | 10 | -0.000598154 | 0.000582 | -0.00138562 | 0.000494309 |
| third_a_per_v2 | tt | 10 | -0.0111024 | 0.00501 | -0.0248447 | -0.00753604 |
| delay_a_ps | tt | 10 | -217.76 | 25.2 | -246.512 | -169.034 |
| memory_a_ppm | tt | 10 | -122.543 | 99.6 | -257.122 | 6.09461 |
| hold_error_a_ppm | tt | 10 | 0.377608 | 0.675 | 6.94735e-10 | 2.12111 |
| slew_a_v_per_ns | tt | 10 | 0.175051 | 0.0112 | 0.162601 | 0.195731 |
| hold_tau_a_ns | tt | 10 | 1.9745 | 0.853 | 0.978484 | 3.35408 |
| feedthrough_a_db | tt | 10 | -72.1948 | 0.431 | -73.2023 | -71.6312 |
| offset_b_mv | tt | 10 | 12.3435 | 3.24 | 7.28349 | 16.5646 |
| gain_b | tt | 10 | 0.918503 | 0.000629 | 0.917201 | 0.919514 |
| second_b_per_v | tt | 10 | -0.000313965 | 0.000689 | -0.00158228 | 0.000941093 |
| third_b_per_v2 | tt | 10 | -0.0105525 | 0.0045 | -0.021719 | -0.00693089 |
| delay_b_ps | tt | 10 | -219.527 | 27.9 | -256.032 | -168.72 |
| memory_b_ppm | tt | 10 | -123.671 | 62.2 | -252.447 | -66.1065 |
| hold_error_b_ppm | tt | 10 | 2.79418 | 7.52 | 6.17905e-07 | 24.1137 |
| slew_b_v_per_ns | tt | 10 | 0.173 | 0.00644 | 0.163699 | 0.187819 |
| hold_tau_b_ns | tt | 10 | 2.41996 | 1.21 | 1.21355 | 5.04152 |
| feedthrough_b_db | tt | 10 | -72.1125 | 0.475 | -73.2437 | -71.5817 |
| skew_ps | tt | 10 | 1.76679 | 19.7 | -24.6293 | 41.8214 |
| noise_ktc_uv | tt | 10 | 128.748 | 0 | 128.748 | 128.748 |
| noise_hold_uv | tt | 10 | 695.761 | 4.4 | 690.568 | 702.875 |
| noise_reset_uv | tt | 10 | 273.981 | 4.8 | 267.492 | 281.182 |
| noise_total_uv | tt | 10 | 1084.59 | 11.4 | 1070.48 | 1103.46 |
| poly_noise_ratio | tt | 10 | 1 | 6.99e-07 | 0.999998 | 1 |
| transient_seconds | tt | 10 | 46.1605 | 5.2 | 39.0858 | 54.3617 |
| noise_seconds | tt | 10 | 3.33743 | 0.918 | 2.26557 | 4.54971 |

Not run by this sign-off: channel, phases.
