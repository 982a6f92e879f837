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

The sign-off corners are tt (1.35 V, 27 C), ss_cold (1.25 V, 0 C, high resistors and capacitors), ss_hot (1.25 V, 70 C, high) and ff_hot (1.45 V, 70 C, low). The outputs are meant to hold at a mid-supply common mode, but at tt and the slow corners they sit lower, and the next stage must accept that. At tt the hold common mode was 550 mV, 125 mV below vdd/2, in the sample40 bench of the clean-clone CI run on commit b3fe050.

## Modes

| en | speed | clk | Mode |
|---|---|---|---|
| low | either | either | Power-down. The bias is off, the clock is stopped at the pin, both channels are idle with every node at a rail, and valid is low |
| high | high | 40 MHz | 40 MS/s. The channels take turns, channel A first after valid |
| high | low | 20 MHz | 20 MS/s on channel A. Channel B is idle and sees no clock edge |

A channel samples on the falling edge of clk that ends its track. In 40 MS/s mode a channel tracks for about 12 ns of its own clock cycle and holds for about 37 ns, and in 20 MS/s mode channel A tracks and holds for about 24 ns each. A change of speed while en is high drops valid and restarts the wake-up sequence.

## Wake-up

The sequence after en rises, with the times of the wake bench at ss_cold in the clean-clone CI run on commit b3fe050:

1. en reaches the bias generator through a kit buffer, and the clock gate at the pin starts passing clk.
2. The bias generator starts, and bias_ok rises once the core current, the headroom of the input pair and the switches, and the supply all read good. On a supply ramp with en high, bias_ok also waits until the supply has stopped rising faster than about 0.05 V/us, and for the supply level, whose threshold lay between 1175 mV (ss_cold) and 1229 mV (ff_hot) on the 1 ms ramp in the startup benches of the clean-clone CI run on commit b3fe050.
3. The controller is held in reset while en and bias_ok are not both high. After the reset is released through two flip-flops, the channels start running 100 ns later, and valid rises 400 ns after that (4 and 16 clock cycles at 40 MS/s, 2 and 8 at 20 MS/s). valid rises on a falling clock edge that hands the next track to channel A.
4. At ss_cold the first sample within 0.1% of its settled value came 526 ns after en, and valid rose 800 ns after en, 274 ns after that sample.

valid falls as soon as en falls. After a supply ramp with en high the first valid sample was within 0.0008% of its settled value at ff_hot and 0.0002% at tt on the wake bench's 10 us ramp, and within 2.4e-05% at ff_hot after a 0.1 us ramp. The slew detector adds about 0.4 to 1.1 us after the end of a 10 us ramp and 0.8 to 1.6 us after a 0.1 us ramp. On a ramp much slower than 10 us (1 ms) the slew stays below the detector's threshold, so valid comes about 0.5 us after the supply passes the level threshold, while the supply still rises. No bench measures the held value on such a ramp.

## Input load

The input is not a high-impedance port. Each side sees R plus S1 (2 kOhm and about 50 Ohm) to ground through every channel that holds or is idle. While the sampler runs, one channel holds or is idle while the other tracks, so at the sampling instant each side sees about 2 kOhm to ground, with the tracking channel's C1 (0.5 pF) behind R. In power-down both channels are idle and each side sees about 1 kOhm to ground. The source resistance and this load form a divider, so the held value falls short of the source voltage. With 100 Ohm per side the held value of a 0.4 V full-scale step reads 378 mV, about 5% low, in the settle bench at ss_cold of the clean-clone CI run on commit b3fe050. The source must also drive this load, about 0.2 mA into each side at full scale while the sampler runs. In power-down a source that keeps its 0.25 V common mode drives about 0.25 mA into each side through the two channels' resistors, and that current is not part of the sampler's own supply current. Both figures follow from R and are not simulated.

## Rows of the specification

The figures below come from the clean-clone CI run on commit b3fe050, `signoff run signoff/sampler.toml`, and are generated by `make datasheet` (python3 -m sampler.datasheet) from the logs that it left. Each row gives the worst figure over its corners and where it lies. The extracted column holds the figures of benches that simulate the drawn channel from its extraction, with the other analog blocks as schematics. Where a bench has no drawn cell its figure is a schematic one, and the rows sndr, sfdr, model_agreement, sampling_skew are judged on the Python model, fitted to transistor runs of the extracted channels. n/a marks a column that does not apply to a row.

The schematic column comes from the sweep in build/sweeps/schematic (`make sweep-schematic`), one `signoff sim CONFIG BENCH --schematic` a bench, and reads "not run" for a bench that the sweep left out. runs/sweeps/README.md gives the commit of each bench's sweep, which may be older than the sign-off run. The sweep ran every bench at all four corners, so a row that is held at fewer corners (power at tt) shows its worst over all four there. For the model's rows it holds the model fitted to the schematic channels.

| Row | Limit | Schematic | Extracted channel | Model | Status |
|---|---|---|---|---|---|
| Held output within 0.1% of its final value at end of hold, full-scale step, 40 MS/s; the final value is the settled held value of the same channel, so reset memory counts too (extracted once drawn) | at most 0.1 % | 0.05087 at tt | 0.075705 at ff_hot | n/a | met on the extracted channel |
| Feedthrough into a holding channel, 9 MHz full-scale input (extracted once drawn) | at most -40 dB | -79.676 at ss_hot | -68.343 at ss_cold | n/a | met on the extracted channel |
| Channel-to-channel offset difference of the held charge, untrimmed, mean plus and minus three sigma | at least -1.5, at most 1.5 mV | not run | -14.007 to 11.787 at tt, 3sigma of 30 samples | n/a | missed on the extracted channel |
| Enable to the first sample within 0.1%, after which every sample of both channels stays within 0.1% (extracted once drawn) | at most 1000 ns | not measured | 525.89 at ss_cold | n/a | met on the extracted channel |
| Supply power in 40 MS/s mode, 9 MHz full-scale input | at most 3.5 mW | 4.1797 at ff_hot | 2.8667 at tt | n/a | met on the extracted channel |
| Supply current in power-down, from a transient | at most 5 uA | 2.8084 at ff_hot | 3.9881 at ff_hot | n/a | met on the extracted channel |
| SNDR at 40 MS/s, 9 MHz full-scale input, Python model, mean minus three sigma over mismatch samples, every corner | at least 48 dB | not run | n/a | 25.457 at ff_hot, 3sigma of 10 samples | missed on the model |
| SFDR at 40 MS/s, 9 MHz full-scale input, Python model, mean minus three sigma over mismatch samples, every corner | at least 55 dB | not run | n/a | 21.081 at ff_hot, 3sigma of 10 samples | missed on the model (stretch) |
| Enable to the first sample within 0.1% | at most 300 ns | not measured (stretch) | 525.89 at ss_cold | n/a | missed on the extracted channel (stretch) |
| Whole circuit, 40 MS/s, SNDR of a 64-sample coherent record of held values, transistors, typical corner | at least 48 dB | 55.06 at ff_hot | 68.803 at tt | n/a | met on the extracted channel |
| Whole circuit, 40 MS/s, SNDR of a 64-sample coherent record of held values, transistors, every corner | at least 48 dB | 55.06 at ff_hot | 55.048 at ff_hot | n/a | met on the extracted channel |
| Whole circuit, 20 MS/s on one channel, SNDR of a 32-sample coherent record of held values, transistors | at least 48 dB | 55.04 at ff_hot | 54.959 at ff_hot | n/a | met on the extracted channel |
| Edges on the switch gates of the powered-down channel in 20 MS/s mode | at most 0 | 0 at tt | 0 at tt | n/a | met on the extracted channel |
| Held-value error of the first sample flagged valid, against the settled value, after enable and after a supply ramp with enable high | at most 0.1 % | not measured | 0.00079626 at ff_hot | n/a | met on the extracted channel |
| Internal nodes not held within 50 mV of a rail in power-down | at most 0 | 0 at tt | 0 at tt | n/a | met on the extracted channel |
| OTA differential loop phase margin, worse of the hold and reset configurations, with its real loads | at least 60 deg | 62.934 at ff_hot | n/a | n/a | met on the schematic |
| Common-mode loop phase margin, worse of the hold and reset configurations | at least 45 deg | 54.294 at ss_cold | n/a | n/a | met on the schematic |
| Bias current within 1% of its final value after enable, and after a supply ramp with enable high | at most 400 ns | 178.55 at ss_cold | n/a | n/a | met on the schematic |
| Held-value error on a full-scale step, Python model against the transistor circuit | at most 0.3 mV | not run | n/a | 0.090059 at ss_hot | met on the model |
| OTA DC gain in hold over +-0.2 V of output swing, so that the held value keeps its gain as the supply moves | at least 60 dB | 41.644 at ff_hot | n/a | n/a | missed on the schematic |
| OTA DC gain at the reset level, which sets how much offset the reset stores | at least 40 dB | 25.614 at ss_hot | n/a | n/a | missed on the schematic |
| Hold common mode of both channels against vdd/2, 40 MS/s | at most 25 mV | 119.97 at ss_cold | 125.26 at ss_cold | n/a | missed on the extracted channel |
| Hold common mode of channel A against vdd/2, 20 MS/s with channel B idle | at most 25 mV | 92.906 at ss_cold | 122.62 at ss_cold | n/a | missed on the extracted channel |
| Track pulses of channel A beyond one every second clock cycle over the 64-cycle record | at most 0 | 0 at tt | 0 at tt | n/a | met on the extracted channel |
| Track pulses of channel B beyond one every second clock cycle over the 64-cycle record | at most 0 | 0 at tt | 0 at tt | n/a | met on the extracted channel |
| The first sample after valid rises is channel A's | at least 1 | 1 at tt | 1 at tt | n/a | met on the extracted channel |
| Time from the first settled sample to valid, after enable | at least 100 ns | not measured | 274.32 at ss_cold | n/a | met on the extracted channel |
| Time from the first settled sample to valid, after a 0.1 us supply ramp with enable high | at least 100 ns | sweep not finished | 274.34 at ss_cold | n/a | met on the extracted channel |
| Held-value error of the first sample flagged valid, against the settled value, after a 0.1 us supply ramp with enable high (40 MS/s) | at most 0.1 % | sweep not finished | 0.00042411 at ss_cold | n/a | met on the extracted channel |
| Phase margin of the Vr buffer's loop, worst of both channels in track, one in track and none, with the channels' switched C1 load | at least 45 deg | 78.662 at ss_cold | 78.512 at ss_cold | n/a | met |
| Sampling-instant difference of the two channels in the model, A less B, no mismatch, within the skew budget of the architecture | at least -30, at most 30 ps | not run | n/a | -8.3411 to 4.9541 at ss_cold | met on the model |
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

Output spectrum of the model at ff_hot, mismatch sample 10, the sndr row's worst corner and sample (SNDR 31.06 dB), with noise, rebuilt from the fitted channels of spec/model/ff_hot_sample_10 in the clean-clone CI run on commit b3fe050.

![sample40_tt.png](sample40_tt.png)

Held outputs of both channels in the first 400 ns after valid, 40 MS/s, 9.375 MHz full-scale input, from spec/sample40/tt in the clean-clone CI run on commit b3fe050.

![settle_ff_hot.png](settle_ff_hot.png)

Full-scale step at ff_hot, the settling row's worst corner. Above, the input and both outputs. Below, the first hold after the step against the settled held value of the same channel, with the 0.1% limits; the dot is the value that the next stage reads (0.0757%). From spec/settle/ff_hot in the clean-clone CI run on commit b3fe050.

![wake_ss_cold.png](wake_ss_cold.png)

Wake-up at ss_cold: en rises at 20 ns, bias_ok follows once the bias is up, the first sample within 0.1% comes 526 ns after en and valid 800 ns after it. The dots are the held values. From spec/wake/ss_cold in the clean-clone CI run on commit b3fe050.

![offset_tt.png](offset_tt.png)

Offset difference of the held values of channels A and B over 30 mismatch samples at tt, with their mean and mean plus and minus three sigma, from spec/offset/tt_sample_N in the clean-clone CI run on commit b3fe050.

![sh_channel_layout.png](sh_channel_layout.png)

Layout of one channel (sh_channel), drawn by layout/sh_channel.py and pictured by layout/snapshot.py from build/layout/sh_channel.gds, the layout that the clean-clone CI run on commit b3fe050 extracted.

## Flip-flop leakage in power-down

The controller runs as an Icarus model inside the transient (d_cosim), so its flip-flops draw nothing in the simulation and the power-down current leaves their leakage out. This estimate takes it from the kit's Liberty. The routed controller (build/flow/results/sky130hd/controller/base/6_final.v, written by `make flow`, which the flow bench runs) holds 16 flip-flops:

| Cell | Count | Leakage, worst state (nW) | Leakage, state average (nW) |
|---|---|---|---|
| sky130_fd_sc_hd__dfrtn_1 | 16 | 25.7 | 20.7 |

The leakage figures are those of sky130_fd_sc_hd__ff_100C_1v65.lib (100 C, 1.65 V), the kit's fast view nearest to the ff_hot corner (70 C, 1.45 V). Leakage grows with temperature and supply, so the estimate lies above the figure at that corner. At 1.65 V the flip-flops draw 0.249 uA in their worst leakage state (0.201 uA on the state average), and the whole routed block, with its gates and buffers, 0.617 uA in the same way. The powerdown bench measured 3.9881 uA for the rest of the circuit at ff_hot, so the flip-flops bring it to 4.24 uA and the whole block to 4.61 uA, against the row's limit of at most 5 uA.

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
| sndr_db | 68.8027 | 71.0251 | 60.8545 | 55.0477 |
| sfdr_db | 69.1685 | 71.5995 | 61.1566 | 56.0022 |
| power_mw | 2.86673 | 2.00156 | 2.46447 | 4.39789 |
| valid_ns | 693.967 | 820.239 | 769.608 | 618.591 |
| first_valid_is_a | 1 | 1 | 1 | 1 |
| extra_phi1_a | 0 | 0 | 0 | 0 |
| extra_phi1_b | 0 | 0 | 0 | 0 |
| skew_ps | 0.0461946 | -0.0452309 | 0.0257407 | -0.016736 |
| hold_cm_a_mv | 550.424 | 499.744 | 520.261 | 723.49 |
| hold_cm_b_mv | 550.441 | 499.845 | 520.197 | 723.671 |
| hold_cm_error_mv | 124.576 | 125.256 | 104.803 | 1.51013 |
| vr_mv | 325.136 | 321.184 | 313.702 | 335.264 |
| vg_mv | 248.433 | 227.185 | 228.372 | 268.532 |

### sample20

From `benches/sample20.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| sndr_db | 68.8107 | 72.2087 | 61.6346 | 54.9585 |
| sfdr_db | 69.4002 | 72.9835 | 61.7333 | 55.9635 |
| idle_edges | 0 | 0 | 0 | 0 |
| power_mw | 1.5827 | 1.10703 | 1.35566 | 2.41545 |
| hold_cm_a_mv | 562.243 | 502.383 | 523.678 | 730.132 |
| hold_cm_error_mv | 112.757 | 122.617 | 101.322 | 5.13219 |
| vr_mv | 324.777 | 320.976 | 313.215 | 333.595 |
| vg_mv | 249.414 | 228.13 | 229.245 | 268.875 |

### settle

From `benches/settle.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| error_pct | 0.0124724 | 0.0677088 | 0.0616429 | 0.0757054 |
| hold_error_pct | 0.00341712 | 0.00610413 | 0.00187095 | 0.0424922 |
| memory_error_pct | 0.0158895 | 0.0738129 | 0.059772 | 0.0332132 |
| final_mv | 379.307 | 378.425 | 378.288 | 373.589 |
| channel_b | 1 | 0 | 0 | 0 |

### wake

From `benches/wake.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| en_time_ns | 374.001 | 525.893 | 449.974 | 323.45 |
| en_valid_ns | 673.907 | 800.21 | 749.575 | 598.539 |
| en_valid_error_pct | 0.000551777 | 4.71615e-05 | 2.77934e-05 | 0.000600291 |
| en_margin_ns | 299.906 | 274.317 | 299.6 | 275.089 |
| ramp_slow_time_ns | 1081.55 | 33.5843 | 1482.52 | 831.001 |
| ramp_slow_valid_ns | 1381.46 | 282.756 | 1782.1 | 1081.09 |
| ramp_slow_valid_error_pct | 0.000244258 | 0.000468389 | 3.90081e-05 | 0.000796262 |
| ramp_slow_margin_ns | 299.906 | 249.171 | 299.575 | 250.089 |
| time_ns | 374.001 | 525.893 | 449.974 | 323.45 |
| valid_error_pct | 0.000551777 | 0.000468389 | 3.90081e-05 | 0.000796262 |
| valid_margin_ns | 299.906 | 249.171 | 299.575 | 250.089 |

### wake_ramp

From `benches/wake_ramp.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ramp_fast_time_ns | 1420.05 | 1921.94 | 1896.03 | 1119.5 |
| ramp_fast_valid_ns | 1719.96 | 2196.28 | 2195.61 | 1394.59 |
| ramp_fast_valid_error_pct | 0.000272347 | 0.000424107 | 0.000137418 | 2.38743e-05 |
| ramp_fast_margin_ns | 299.906 | 274.339 | 299.58 | 275.085 |
| valid_error_pct | 0.000272347 | 0.000424107 | 0.000137418 | 2.38743e-05 |
| valid_margin_ns | 299.906 | 274.339 | 299.58 | 275.085 |

### powerdown

From `benches/powerdown.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__dlclkp_4, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| clock_running_current_ua | 0.486324 | 0.426147 | 0.47605 | 3.98809 |
| clock_running_floating_nodes | 0 | 0 | 0 | 0 |
| clock_stopped_current_ua | 0.0288862 | 0.00320711 | 0.048976 | 3.49566 |
| clock_stopped_floating_nodes | 0 | 0 | 0 | 0 |
| current_ua | 0.486324 | 0.426147 | 0.47605 | 3.98809 |
| floating_nodes | 0 | 0 | 0 | 0 |

### feedthrough

From `benches/feedthrough.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__clkinv_2, sky130_fd_sc_hd__dfrbp_1, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ratio_a_db | -71.3182 | -68.3434 | -68.8138 | -70.9013 |
| ratio_b_db | -71.6553 | -72.1245 | -71.3978 | -71.3476 |
| ratio_db | -71.3182 | -68.3434 | -68.8138 | -70.9013 |
| input_amplitude_mv | 364.326 | 367.796 | 368.91 | 359.912 |

### offset

From `benches/offset.sp`. Netlist: extracted sh_channel, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__clkinv_2, sky130_fd_sc_hd__dfrbp_1, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand2_4, sky130_fd_sc_hd__nand2_8, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nand3_4; schematic sh_ota, sh_cmfb, bias_gen.

Mismatch samples:

| Figure | Corner | Samples | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|---|
| difference_mv | tt | 30 | -1.11023 | 4.3 | -7.65809 | 7.65836 |
| held_a_mv | tt | 30 | 11.894 | 2.94 | 6.06138 | 19.3112 |
| held_b_mv | tt | 30 | 13.0042 | 3.76 | 4.67896 | 19.546 |
| reset_a_mv | tt | 30 | -0.766251 | 6.48 | -14.9664 | 15.7441 |
| reset_b_mv | tt | 30 | 0.479577 | 8.67 | -19.0876 | 12.9391 |

### loop

From `benches/loop.sp`. Netlist: schematic.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| fhd | 1.242405e+08 | 9.686817e+07 | 1.017591e+08 | 1.468512e+08 |
| fhc | 2.843306e+07 | 2.425288e+07 | 2.361898e+07 | 3.052213e+07 |
| frd | 1.679419e+08 | 1.317062e+08 | 1.350590e+08 | 1.957730e+08 |
| frc | 6.800384e+07 | 5.622494e+07 | 5.048369e+07 | 7.428441e+07 |
| pmhd | -1.058745e+02 | -1.030608e+02 | -1.034610e+02 | -1.125775e+02 |
| pmhc | -1.073969e+02 | -1.116265e+02 | -1.068704e+02 | -9.879012e+01 |
| pmrd | -1.080506e+02 | -1.037702e+02 | -1.019224e+02 | -1.170659e+02 |
| pmrc | -1.202289e+02 | -1.257066e+02 | -1.055000e+02 | -1.094550e+02 |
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
| dm_phase_margin_deg | 71.9494 | 76.2298 | 76.539 | 62.9341 |
| cm_phase_margin_deg | 59.7711 | 54.2934 | 73.1296 | 70.545 |
| dm_phase_margin_hold_deg | 74.1255 | 76.9392 | 76.539 | 67.4225 |
| dm_phase_margin_reset_deg | 71.9494 | 76.2298 | 78.0776 | 62.9341 |
| cm_phase_margin_hold_deg | 72.6031 | 68.3735 | 73.1296 | 81.2099 |
| cm_phase_margin_reset_deg | 59.7711 | 54.2934 | 74.5 | 70.545 |
| hold_gain_db | 45.185 | 45.595 | 42.994 | 41.6435 |
| reset_gain_db | 31.9876 | 32.6053 | 25.6145 | 30.8331 |
| gm_ms | 3.39461 | 2.93748 | 3.10035 | 3.73044 |
| ota_current_ua | 913.309 | 693.075 | 862.045 | 1304.1 |
| dm_crossover_hold_mhz | 124.24 | 96.8682 | 101.759 | 146.851 |
| dm_crossover_reset_mhz | 167.942 | 131.706 | 135.059 | 195.773 |
| cm_crossover_hold_mhz | 28.4331 | 24.2529 | 23.619 | 30.5221 |
| cm_crossover_reset_mhz | 68.0038 | 56.2249 | 50.4837 | 74.2844 |

### startup

From `benches/startup.sp`. Netlist: extracted sky130_fd_sc_hd__buf_2; schematic bias_gen.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ia_final | 1.965469e+01 | 1.531316e+01 | 1.863346e+01 | 2.662214e+01 |
| ib_final | 1.965466e+01 | 1.531321e+01 | 1.863346e+01 | 2.662211e+01 |
| ic_final | 1.965245e+01 | 1.530764e+01 | 1.862526e+01 | 2.661893e+01 |
| t0_a | 1.000200e-06 | 1.000332e-06 | 1.000295e-06 | 1.000152e-06 |
| t0_b | 2.990000e-07 | 2.990000e-07 | 2.990000e-07 | 2.990000e-07 |
| t0_c | 1.010000e-05 | 1.010000e-05 | 1.010000e-05 | 1.010000e-05 |
| ts_a | 1.117241e-06 | 1.185709e-06 | 1.143241e-06 | 1.100888e-06 |
| ts_b | 3.951796e-07 | 4.456020e-07 | 4.269252e-07 | 3.703423e-07 |
| ts_c | 9.529189e-06 | 9.853817e-06 | 9.802859e-06 | 9.485704e-06 |
| vr_v | 3.292415e-01 | 3.265496e-01 | 3.178051e-01 | 3.339651e-01 |
| vg_v | 2.483994e-01 | 2.264226e-01 | 2.273182e-01 | 2.680024e-01 |
| current_ua | 1.841898e+02, 184.19 | 1.449346e+02, 144.935 | 1.629629e+02, 162.963 | 2.413792e+02, 241.379 |
| pd_current_ua | 6.535847e-04, 0.000653585 | 2.832822e-05, 2.83282E-05 | 1.060011e-03, 0.00106001 | 7.345925e-02, 0.0734593 |
| tok_a | 1.104145e-06 | 1.239441e-06 | 1.174069e-06 | 1.036916e-06 |
| tok_b | 1.445114e-06 | 1.922459e-06 | 1.933688e-06 | 1.133186e-06 |
| tok_c | 1.087942e-05 | 1.133617e-05 | 1.128374e-05 | 1.057659e-05 |
| vdd_ok_fast | 1.350000e+00 | 1.250000e+00 | 1.250000e+00 | 1.450000e+00 |
| vdd_ok | 1.350000e+00 | 1.250000e+00 | 1.250000e+00 | 1.450000e+00 |
| time_ns | 117.041 | 185.377 | 142.946 | 100.736 |
| time_en_ns | 117.041 | 185.377 | 142.946 | 100.736 |
| time_ramp_fast_ns | 96.1796 | 146.602 | 127.925 | 71.3423 |
| time_ramp_slow_ns | 0 | 0 | 0 | 0 |
| ib_ua | 19.6547 | 15.3132 | 18.6335 | 26.6221 |
| vr_mv | 329.242 | 326.55 | 317.805 | 333.965 |
| vg_mv | 248.399 | 226.423 | 227.318 | 268.002 |
| bias_ok_vdd_fast_mv | 1350 | 1250 | 1250 | 1450 |
| bias_ok_vdd_mv | 1350 | 1250 | 1250 | 1450 |
| bias_ok_edges_en | 1 | 1 | 1 | 1 |
| bias_ok_edges_fast | 1 | 1 | 1 | 1 |
| bias_ok_edges_slow | 1 | 1 | 1 | 1 |
| bias_ok_early_ns | 13.096 |  |  | 63.972 |
| bias_ok_early_en_ns | 13.096 |  |  | 63.972 |

### startup_slow

From `benches/startup_slow.sp`. Netlist: schematic.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| tok | 8.968265e-04 | 9.496956e-04 | 9.523880e-04 | 8.577479e-04 |
| vdd_ok | 1.197216e+00 | 1.174620e+00 | 1.177985e+00 | 1.229234e+00 |
| ia_final | 1.965472e+01 | 1.531329e+01 | 1.863356e+01 | 2.662217e+01 |
| ia_ok | 1.910535e+01 | 1.473663e+01 | 1.817932e+01 | 2.582129e+01 |
| bias_ok_vdd_mv | 1197.22 | 1174.62 | 1177.99 | 1229.23 |
| bias_ok_edges | 1 | 1 | 1 | 1 |
| ib_at_ok_pct | 97.2049 | 96.2343 | 97.5622 | 96.9917 |

### vr_loop

From `benches/vr_loop.sp`. Netlist: extracted sh_channel; schematic sh_ota, sh_cmfb.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| vr_track_mv | 324.381 | 320.747 | 312.696 | 331.849 |
| phase_margin_deg_both | 78.6806 | 78.5124 | 78.6315 | 82.6183 |
| unity_gain_mhz_both | 3.46357 | 2.91988 | 2.70738 | 3.05866 |
| gain_margin_db_both | 56.6974 | 56.9164 | 57.7055 | 59.4161 |
| dc_gain_db_both | 49.2152 | 55.8403 | 48.1222 | 35.7585 |
| phase_margin_deg_one | 80.0102 | 79.9105 | 79.9638 | 83.4807 |
| unity_gain_mhz_one | 3.49864 | 2.94591 | 2.73558 | 3.10045 |
| gain_margin_db_one | 56.0098 | 56.3042 | 57.1037 | 58.6401 |
| dc_gain_db_one | 49.2154 | 55.8411 | 48.1225 | 35.7586 |
| phase_margin_deg_none | 81.4002 | 81.3642 | 81.3584 | 84.397 |
| unity_gain_mhz_none | 3.53284 | 2.9709 | 2.76319 | 3.14288 |
| gain_margin_db_none | 55.2174 | 55.614 | 56.4277 | 57.7298 |
| dc_gain_db_none | 49.2156 | 55.8419 | 48.1227 | 35.7586 |
| phase_margin_deg | 78.6806 | 78.5124 | 78.6315 | 82.6183 |
| gain_margin_db | 55.2174 | 55.614 | 56.4277 | 57.7298 |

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
| sndr_db | 47.5172 | 48.5678 | 47.1199 | 45.6153 |
| sfdr_db | 71.6715 | 71.6545 | 61.5629 | 55.9386 |
| sndr_noiseless_db | 69.1205 | 68.9393 | 60.467 | 54.3666 |
| sfdr_noiseless_db | 69.4358 | 72.0918 | 60.7448 | 55.4558 |
| agreement_mv | 0.0422498 | 0.0299924 | 0.0900593 | 0.0201688 |
| step_model_error_mv | 0.0422498 | -0.0299924 | 0.0900593 | 0.0201688 |
| step_error_mv | 0.0342598 | 0.306629 | 0.226706 | 0.25071 |
| step_error_model_mv | 0.0851958 | 0.344478 | 0.261961 | -0.0189222 |
| step_channel_b | 0 | 0 | 0 | 0 |
| drift_tau_ns | 136.712 | 34.8505 | 41.8972 | 77.6629 |
| offset_a_mv | 12.5107 | 9.18597 | 9.97938 | 18.313 |
| gain_a | 0.918374 | 0.923838 | 0.924604 | 0.896591 |
| second_a_per_v | -0.000412972 | -0.000371808 | -0.000952435 | -0.0036779 |
| third_a_per_v2 | -0.00772266 | -0.00682517 | -0.021053 | -0.0378258 |
| delay_a_ps | -226.957 | 733.521 | 64.4688 | -325.982 |
| memory_a_ppm | -116.146 | -466.66 | -355.504 | 26.5666 |
| hold_error_a_ppm | 1.59294e-06 | 0.0132228 | 0.0162163 | 11.8304 |
| slew_a_v_per_ns | 0.176288 | 0.133203 | 0.13743 | 0.182598 |
| hold_tau_a_ns | 1.26567 | 1.78738 | 1.85092 | 4.46917 |
| feedthrough_a_db | -72.0096 | -72.9271 | -71.3497 | -69.2638 |
| offset_b_mv | 12.518 | 9.2001 | 9.97215 | 18.3113 |
| gain_b | 0.918387 | 0.923589 | 0.924591 | 0.896383 |
| second_b_per_v | -0.000369658 | -0.000162069 | -0.000954903 | -0.0042053 |
| third_b_per_v2 | -0.0077513 | -0.00464356 | -0.0212491 | -0.0373872 |
| delay_b_ps | -227.774 | 741.862 | 68.2663 | -330.936 |
| memory_b_ppm | -97.3839 | -477.38 | -385.262 | -86.6655 |
| hold_error_b_ppm | 1.09643e-06 | 0.00931011 | 0.00403605 | 1.00404 |
| slew_b_v_per_ns | 0.176744 | 0.132848 | 0.138192 | 0.182562 |
| hold_tau_b_ns | 1.24524 | 1.74425 | 1.68293 | 3.2749 |
| feedthrough_b_db | -71.9937 | -72.9484 | -71.3254 | -69.6802 |
| skew_ps | 0.817021 | -8.34106 | -3.79752 | 4.95414 |
| noise_ktc_uv | 128.748 | 122.821 | 137.662 | 137.662 |
| noise_hold_uv | 697.044 | 601.812 | 694.577 | 813.197 |
| noise_reset_uv | 274.768 | 249.55 | 291.204 | 307.028 |
| noise_total_uv | 1087.16 | 968.369 | 1124.54 | 1236.38 |
| poly_noise_ratio | 1 | 1 | 1 | 1 |
| transient_seconds | 63.9505 | 55.0305 | 52.2176 | 56.8601 |
| noise_seconds | 3.12785 | 4.48867 | 4.55401 | 6.45459 |

Mismatch samples:

| Figure | Corner | Samples | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|---|
| sndr_db | ff_hot | 10 | 39.8641 | 4.8 | 31.0594 | 44.7238 |
| sfdr_db | ff_hot | 10 | 43.5656 | 7.49 | 32.5079 | 53.6941 |
| sndr_noiseless_db | ff_hot | 10 | 42.1089 | 6.6 | 31.19 | 50.2081 |
| sfdr_noiseless_db | ff_hot | 10 | 43.5938 | 7.51 | 32.5003 | 54.0551 |
| agreement_mv | ff_hot | 10 | 0.0495937 | 0.0196 | 0.0178791 | 0.0727915 |
| step_model_error_mv | ff_hot | 10 | 0.020274 | 0.0516 | -0.0624318 | 0.0727915 |
| step_error_mv | ff_hot | 10 | 0.233083 | 0.179 | -0.0373944 | 0.604437 |
| step_error_model_mv | ff_hot | 10 | -0.000444732 | 0.0308 | -0.0649346 | 0.0289304 |
| step_channel_b | ff_hot | 10 | 0 | 0 | 0 | 0 |
| drift_tau_ns | ff_hot | 10 | 79.254 | 8.37 | 66.8299 | 96.5736 |
| offset_a_mv | ff_hot | 10 | 17.1399 | 2.08 | 13.519 | 19.6874 |
| gain_a | ff_hot | 10 | 0.893154 | 0.0114 | 0.864977 | 0.902627 |
| second_a_per_v | ff_hot | 10 | -0.00302343 | 0.00111 | -0.00437884 | -0.00134029 |
| third_a_per_v2 | ff_hot | 10 | -0.0337076 | 0.00746 | -0.0422499 | -0.0195379 |
| delay_a_ps | ff_hot | 10 | -322.831 | 21.2 | -361.544 | -278.076 |
| memory_a_ppm | ff_hot | 10 | 0.861544 | 43.6 | -40.4704 | 91.1837 |
| hold_error_a_ppm | ff_hot | 10 | 34.7346 | 59.1 | 2.50015e-06 | 146.657 |
| slew_a_v_per_ns | ff_hot | 10 | 0.184892 | 0.00852 | 0.172661 | 0.20119 |
| hold_tau_a_ns | ff_hot | 10 | 3.87281 | 1.69 | 1.42019 | 6.27797 |
| feedthrough_a_db | ff_hot | 10 | -69.2309 | 0.812 | -70.1628 | -67.5507 |
| offset_b_mv | ff_hot | 10 | 18.9019 | 3.58 | 13.1441 | 24.2189 |
| gain_b | ff_hot | 10 | 0.887921 | 0.0165 | 0.844088 | 0.901947 |
| second_b_per_v | ff_hot | 10 | -0.00451497 | 0.00107 | -0.00613666 | -0.00274581 |
| third_b_per_v2 | ff_hot | 10 | -0.035605 | 0.0113 | -0.0423639 | -0.00616927 |
| delay_b_ps | ff_hot | 10 | -325.813 | 16.8 | -351.783 | -292.188 |
| memory_b_ppm | ff_hot | 10 | -124.596 | 96.5 | -373.962 | -24.3922 |
| hold_error_b_ppm | ff_hot | 10 | 8.01751 | 7.11 | 2.27009e-09 | 20.7296 |
| slew_b_v_per_ns | ff_hot | 10 | 0.189362 | 0.0122 | 0.170731 | 0.214254 |
| hold_tau_b_ns | ff_hot | 10 | 3.40651 | 1.09 | 1.084 | 4.43165 |
| feedthrough_b_db | ff_hot | 10 | -69.477 | 0.249 | -69.8696 | -69.1685 |
| skew_ps | ff_hot | 10 | 2.98242 | 9.68 | -11.1219 | 14.1118 |
| noise_ktc_uv | ff_hot | 10 | 137.662 | 0 | 137.662 | 137.662 |
| noise_hold_uv | ff_hot | 10 | 810.676 | 8.84 | 797.335 | 827.102 |
| noise_reset_uv | ff_hot | 10 | 304.257 | 5.7 | 296.557 | 316.204 |
| noise_total_uv | ff_hot | 10 | 1228.61 | 13.2 | 1209.04 | 1253.42 |
| poly_noise_ratio | ff_hot | 10 | 0.999999 | 6.99e-07 | 0.999998 | 1 |
| transient_seconds | ff_hot | 10 | 66.4516 | 10.8 | 47.7363 | 83.1887 |
| noise_seconds | ff_hot | 10 | 4.9677 | 1.92 | 2.12707 | 7.59871 |
| sndr_db | ss_cold | 10 | 43.5056 | 3.54 | 35.0804 | 46.4969 |
| sfdr_db | ss_cold | 10 | 46.8026 | 5.03 | 35.3189 | 51.8868 |
| sndr_noiseless_db | ss_cold | 10 | 45.6834 | 4.75 | 35.2725 | 50.3426 |
| sfdr_noiseless_db | ss_cold | 10 | 46.7855 | 5.04 | 35.3204 | 51.6608 |
| agreement_mv | ss_cold | 10 | 0.254829 | 0.546 | 0.000185424 | 1.7989 |
| step_model_error_mv | ss_cold | 10 | -0.222333 | 0.562 | -1.7989 | 0.101908 |
| step_error_mv | ss_cold | 10 | 1.2412 | 2.66 | -0.0977111 | 8.72592 |
| step_error_model_mv | ss_cold | 10 | 1.25094 | 2.4 | 0.143714 | 8.04216 |
| step_channel_b | ss_cold | 10 | 0 | 0 | 0 | 0 |
| drift_tau_ns | ss_cold | 10 | 16.5424 | 8.02 | 6.706 | 31.8076 |
| offset_a_mv | ss_cold | 10 | 8.33397 | 2.43 | 4.73898 | 11.6545 |
| gain_a | ss_cold | 10 | 0.921599 | 0.00407 | 0.910419 | 0.924435 |
| second_a_per_v | ss_cold | 10 | -0.0010254 | 0.00226 | -0.00727052 | 0.000431035 |
| third_a_per_v2 | ss_cold | 10 | -0.0144846 | 0.0108 | -0.0347723 | -0.00534779 |
| delay_a_ps | ss_cold | 10 | 759.723 | 138 | 510.828 | 985.285 |
| memory_a_ppm | ss_cold | 10 | -1713.71 | 3.31e+03 | -11075.8 | -195.481 |
| hold_error_a_ppm | ss_cold | 10 | 54.4291 | 101 | 0.00173262 | 291.484 |
| slew_a_v_per_ns | ss_cold | 10 | 0.129215 | 0.0107 | 0.113423 | 0.144827 |
| hold_tau_a_ns | ss_cold | 10 | 3.1532 | 1.55 | 1.56692 | 6.30396 |
| feedthrough_a_db | ss_cold | 10 | -73.3381 | 1.3 | -76.2899 | -72.277 |
| offset_b_mv | ss_cold | 10 | 10.1682 | 3.66 | 5.56844 | 16.771 |
| gain_b | ss_cold | 10 | 0.920366 | 0.00552 | 0.905721 | 0.926063 |
| second_b_per_v | ss_cold | 10 | 0.00123503 | 0.00242 | -0.000592058 | 0.00607318 |
| third_b_per_v2 | ss_cold | 10 | -0.00319337 | 0.0103 | -0.016371 | 0.0230316 |
| delay_b_ps | ss_cold | 10 | 745.598 | 121 | 630.164 | 1003.4 |
| memory_b_ppm | ss_cold | 10 | -2564.95 | 3.73e+03 | -12701.8 | -320.586 |
| hold_error_b_ppm | ss_cold | 10 | 5.95576 | 12.5 | 2.0912e-12 | 38.5618 |
| slew_b_v_per_ns | ss_cold | 10 | 0.134659 | 0.0125 | 0.120003 | 0.162031 |
| hold_tau_b_ns | ss_cold | 10 | 1.98571 | 1.13 | 0.777171 | 4.03073 |
| feedthrough_b_db | ss_cold | 10 | -72.5736 | 0.393 | -73.0363 | -71.622 |
| skew_ps | ss_cold | 10 | 14.1247 | 82.9 | -139.09 | 90.3642 |
| noise_ktc_uv | ss_cold | 10 | 122.821 | 0 | 122.821 | 122.821 |
| noise_hold_uv | ss_cold | 10 | 600.56 | 5.7 | 594.467 | 613.377 |
| noise_reset_uv | ss_cold | 10 | 246.186 | 8.93 | 232.555 | 263.486 |
| noise_total_uv | ss_cold | 10 | 959.943 | 21.3 | 925.016 | 1000.42 |
| poly_noise_ratio | ss_cold | 10 | 1 | 5.16e-07 | 0.999999 | 1 |
| transient_seconds | ss_cold | 10 | 70.4294 | 7.77 | 59.3755 | 82.9155 |
| noise_seconds | ss_cold | 10 | 4.93349 | 0.48 | 4.40728 | 5.68396 |
| sndr_db | ss_hot | 10 | 43.0936 | 3.31 | 34.9259 | 46.3658 |
| sfdr_db | ss_hot | 10 | 47.4449 | 5.64 | 36.8836 | 56.3856 |
| sndr_noiseless_db | ss_hot | 10 | 46.1391 | 5.26 | 35.1673 | 52.6978 |
| sfdr_noiseless_db | ss_hot | 10 | 47.4471 | 5.69 | 36.8857 | 56.3571 |
| agreement_mv | ss_hot | 10 | 0.122601 | 0.093 | 0.0128066 | 0.259231 |
| step_model_error_mv | ss_hot | 10 | 0.0728054 | 0.14 | -0.23617 | 0.259231 |
| step_error_mv | ss_hot | 10 | 0.446713 | 0.836 | -0.1564 | 2.75774 |
| step_error_model_mv | ss_hot | 10 | 0.540845 | 0.765 | 0.208997 | 2.70722 |
| step_channel_b | ss_hot | 10 | 0.1 | 0.316 | 0 | 1 |
| drift_tau_ns | ss_hot | 10 | 118.154 | 310 | 7.22341 | 999.935 |
| offset_a_mv | ss_hot | 10 | 8.95538 | 2.32 | 5.42855 | 11.8524 |
| gain_a | ss_hot | 10 | 0.922685 | 0.0044 | 0.910746 | 0.925582 |
| second_a_per_v | ss_hot | 10 | -0.0011493 | 0.00134 | -0.00407558 | 0.000606155 |
| third_a_per_v2 | ss_hot | 10 | -0.0350931 | 0.018 | -0.0710894 | -0.0166736 |
| delay_a_ps | ss_hot | 10 | 83.0511 | 88.2 | -79.7423 | 249.818 |
| memory_a_ppm | ss_hot | 10 | -738.016 | 1.06e+03 | -3746.54 | -283.277 |
| hold_error_a_ppm | ss_hot | 10 | 2.95852 | 7.2 | 7.92799e-14 | 23.13 |
| slew_a_v_per_ns | ss_hot | 10 | 0.134394 | 0.00812 | 0.123555 | 0.146654 |
| hold_tau_a_ns | ss_hot | 10 | 2.01362 | 0.826 | 0.704232 | 3.55119 |
| feedthrough_a_db | ss_hot | 10 | -72.1383 | 2.3 | -76.8537 | -69.5841 |
| offset_b_mv | ss_hot | 10 | 10.5896 | 3.71 | 5.05841 | 16.7274 |
| gain_b | ss_hot | 10 | 0.921535 | 0.00705 | 0.902208 | 0.927024 |
| second_b_per_v | ss_hot | 10 | -0.00179021 | 0.00169 | -0.00629265 | -0.000222277 |
| third_b_per_v2 | ss_hot | 10 | -0.0268119 | 0.00859 | -0.0502111 | -0.0218728 |
| delay_b_ps | ss_hot | 10 | 78.5716 | 78.7 | -19.3528 | 259.136 |
| memory_b_ppm | ss_hot | 10 | -853.132 | 1.16e+03 | -4122.68 | -252.523 |
| hold_error_b_ppm | ss_hot | 10 | 35.766 | 113 | 4.25181e-09 | 357.038 |
| slew_b_v_per_ns | ss_hot | 10 | 0.13903 | 0.00991 | 0.127507 | 0.159985 |
| hold_tau_b_ns | ss_hot | 10 | 1.95611 | 1.54 | 0.915281 | 6.16544 |
| feedthrough_b_db | ss_hot | 10 | -70.7948 | 0.62 | -71.7877 | -69.6948 |
| skew_ps | ss_hot | 10 | 4.47959 | 36.9 | -60.9787 | 38.7114 |
| noise_ktc_uv | ss_hot | 10 | 137.662 | 0 | 137.662 | 137.662 |
| noise_hold_uv | ss_hot | 10 | 692.963 | 5.67 | 684.628 | 705.912 |
| noise_reset_uv | ss_hot | 10 | 286.481 | 11.2 | 270.39 | 308.508 |
| noise_total_uv | ss_hot | 10 | 1112.76 | 25.6 | 1075.29 | 1163.43 |
| poly_noise_ratio | ss_hot | 10 | 1 | 4.22e-07 | 0.999999 | 1 |
| transient_seconds | ss_hot | 10 | 84.7015 | 7.04 | 73.9026 | 94.2579 |
| noise_seconds | ss_hot | 10 | 4.52594 | 1.19 | 2.4249 | 6.22794 |
| sndr_db | tt | 10 | 43.958 | 3.09 | 35.9083 | 46.8586 |
| sfdr_db | tt | 10 | 48.0678 | 5.25 | 37.1348 | 56.5695 |
| sndr_noiseless_db | tt | 10 | 47.477 | 5.09 | 36.1973 | 54.5323 |
| sfdr_noiseless_db | tt | 10 | 48.0863 | 5.38 | 37.1369 | 57.1636 |
| agreement_mv | tt | 10 | 0.0689275 | 0.0259 | 0.0359448 | 0.112438 |
| step_model_error_mv | tt | 10 | 0.0594432 | 0.045 | -0.0474217 | 0.112438 |
| step_error_mv | tt | 10 | 0.039788 | 0.149 | -0.204833 | 0.292503 |
| step_error_model_mv | tt | 10 | 0.117072 | 0.0373 | 0.0631523 | 0.181061 |
| step_channel_b | tt | 10 | 0 | 0 | 0 | 0 |
| drift_tau_ns | tt | 10 | 157.996 | 167 | 47.7183 | 596.698 |
| offset_a_mv | tt | 10 | 11.4581 | 1.96 | 8.36675 | 13.6605 |
| gain_a | tt | 10 | 0.917426 | 0.00135 | 0.914552 | 0.919303 |
| second_a_per_v | tt | 10 | -0.000484178 | 0.000653 | -0.00175437 | 0.000358866 |
| third_a_per_v2 | tt | 10 | -0.0130826 | 0.00775 | -0.0281436 | -0.00543029 |
| delay_a_ps | tt | 10 | -221.425 | 44.8 | -316.456 | -141.643 |
| memory_a_ppm | tt | 10 | -159.907 | 50.8 | -246.616 | -86.0053 |
| hold_error_a_ppm | tt | 10 | 3.45751 | 10.6 | 8.45918e-10 | 33.5331 |
| slew_a_v_per_ns | tt | 10 | 0.171737 | 0.012 | 0.154955 | 0.188059 |
| hold_tau_a_ns | tt | 10 | 1.96804 | 1.13 | 0.982254 | 4.5115 |
| feedthrough_a_db | tt | 10 | -72.0997 | 0.685 | -73.3221 | -70.8952 |
| offset_b_mv | tt | 10 | 13.2099 | 3.51 | 8.32281 | 19.6016 |
| gain_b | tt | 10 | 0.917214 | 0.00297 | 0.909608 | 0.920357 |
| second_b_per_v | tt | 10 | -0.00109528 | 0.00179 | -0.00602996 | 3.65831e-05 |
| third_b_per_v2 | tt | 10 | -0.012362 | 0.0101 | -0.0406702 | -0.00691361 |
| delay_b_ps | tt | 10 | -219.493 | 35.5 | -266.184 | -142.879 |
| memory_b_ppm | tt | 10 | -108.483 | 45.3 | -211.627 | -53.3672 |
| hold_error_b_ppm | tt | 10 | 4.51226 | 7.09 | 4.91544e-09 | 18.6999 |
| slew_b_v_per_ns | tt | 10 | 0.178382 | 0.0137 | 0.162581 | 0.206733 |
| hold_tau_b_ns | tt | 10 | 2.60794 | 1.49 | 1.04388 | 4.78538 |
| feedthrough_b_db | tt | 10 | -71.7371 | 0.327 | -72.0592 | -70.9517 |
| skew_ps | tt | 10 | -1.93282 | 20.6 | -50.2715 | 14.5533 |
| noise_ktc_uv | tt | 10 | 128.748 | 0 | 128.748 | 128.748 |
| noise_hold_uv | tt | 10 | 695.633 | 5.65 | 686.945 | 708.442 |
| noise_reset_uv | tt | 10 | 271.389 | 7.42 | 261.349 | 286.293 |
| noise_total_uv | tt | 10 | 1078.69 | 16.7 | 1055.08 | 1111.44 |
| poly_noise_ratio | tt | 10 | 1 | 4.22e-07 | 0.999999 | 1 |
| transient_seconds | tt | 10 | 59.0325 | 5.8 | 52.1422 | 70.9097 |
| noise_seconds | tt | 10 | 4.55727 | 1.41 | 3.03509 | 7.91348 |

Not run by this sign-off: channel, phases.
