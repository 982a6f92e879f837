# hold_common_mode, attempt 3: an OTA balance copy that sets the CMFB's operating point

This is the third attempt at the row. The second is recorded inside hold_common_mode-1.md, so there is no hold_common_mode-2.md.

The hold CM is 3 Vg - Vr + Vin,cm plus three times the virtual grounds' CM error e in hold. e is set by where the CMFB's error amplifier balances. The amplifier's reference side and xm1 (a small copy of the OTA's CM sinks) make cmc, and with the pair balanced xm1 carries a fixed share of the bias current. The OTA, however, needs a CM sink current that moves with the process and the supply. The loop bench's hold operating point on the landed cells shows it (probe hold_op beside this note, see Next):

| Corner | OTA CM sink current xcp (uA) | xcp over the pair's half current | e (mV) |
|---|---|---|---|
| tt | 64.6 | 1.07 | -26.6 |
| ss_cold | 47.2 | 1.05 | -34.6 |
| ss_hot | 60.5 | 1.07 | -28.9 |
| ff_hot | 117.5 | 1.41 | +12.4 |

At ff_hot the PMOS diode of the output mirror (xpa) has 0.25 V across it against a saturation voltage of 0.21 V, so the output sources copy 3.3 rather than 3 times the pair current. The CMFB's gain of about 2 from the virtual grounds to cmc cannot absorb such a shift, and more gain cost the CM margin (doc/failures/sh-cmfb-fast-path-offset.md).

## What changed

Instead of more gain, the CMFB is told what the OTA needs. The cells are kept beside this note (hold_common_mode-3/sh_ota.spice and sh_cmfb.spice), and loop.diff holds the one-line change to the loop bench. probe.toml runs the two probe decks there, hold_op (the loop bench's operating points with the balance currents) and hold_headroom (the crossed-corner probe with the same bench change), on whatever cells are in cells/.

| Change | Reason |
|---|---|
| OTA: a balance copy of both output branches, PMOS sources on pa and pb (2 x 8.64/0.35) with their own cascode on vbpc (22.4/0.5), NMOS sinks on da and db (2 x 2.41/0.3) with a cascode on vbnc (5.8/0.3), whose difference current goes into cmc | It carries about a seventh of the CM sink current that the OTA itself needs, at every corner, because it copies the OTA's own source and sink currents at their own drain voltages |
| CMFB: xm1 2/0.5 (was 1/0.5), xmc 5.5/0.3 (was 4/0.15), xm2 4.15/1 (was 2/1) | The follower passes the copy's current to xm1, a sixth of the CM sinks' width, and xmc holds xm1's drain at the sinks' drain level. xm2 takes out xmb's current and half the tail, so the pair balances where xm1 carries what the copy delivers |
| CMFB: tail 52 uA (xt 64/1, was 32/1), pair 16/0.35 (was 8/0.35) | The wider xm1 halved the CMFB's gain. The CM crossover in hold fell from 28 to 15 MHz at tt, and the slow CM cost settling at ss_hot |
| OTA: xqp and xqn 140/0.5 (was 100/0.5), xbp2 1.6/0.6 (was 1/0.6) | The output stage of runs/attempts/crossed_channel_settling-2.md. A hold CM at mid-supply on a 1.25 V supply leaves the output cascode out of saturation at the high output |
| OTA: pull-ups and pull-downs on the copy's internal nodes ru and rs | Power-down |
| Loop bench: the transconductance probe's OTA takes its cmc through a unity VCVS from the hold probe's | Its own balance copy would otherwise feed current into the hold probe's cmc |

The copy's sizes were trimmed with a probe of the loop bench's hold operating point (e from the virtual-ground CM against Vg). The sink copies and xm2 were set from two trial sizings by a least-squares fit over the four corners.

## Figures

All runs are on the schematic, on commit c497b63 with the attempt's cells in cells/ (and in build/layout/ for the channel configuration).

Whole circuit, `taskset -c 6 signoff sim signoff/sampler.toml sample40 --corner C --schematic --samples 0 -j 1 --out build/s40.m7.C`:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| hold_cm_error_mv (hold_common_mode, at most 25) | 1.67 | 6.63 | 7.51 | 3.16 |
| hold_cm_a_mv | 673.3 | 618.4 | 632.5 | 721.9 |
| hold_cm_b_mv | 673.3 | 618.4 | 632.5 | 721.8 |
| vg_mv | 250.2 | 228.9 | 230.0 | 269.1 |
| vr_mv | 325.3 | 321.3 | 314.0 | 335.0 |
| sndr_db | 70.56 | 73.23 | 62.94 | 63.49 |
| power_mw (power, at most 3.5 at tt) | 2.951 | 2.081 | 2.557 | 4.438 |

The landed cells in the same bench at tt read hold_cm_error_mv 83.9 (hold CM 591.1 mV), sndr_db 70.94 and power_mw 2.759. The CI run on the extracted channel read 124.6, 125.3, 104.8 and 1.5 mV.

Loop bench, `signoff sim signoff/sampler.toml loop --corner C --schematic --samples 0 -j 1` with loop.diff applied:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| dm_phase_margin_deg (ota_stability, at least 60) | 67.03 | 72.31 | 72.96 | 60.90 |
| cm_phase_margin_deg (cmfb_stability, at least 45) | 67.45 | 65.49 | 77.85 | 80.69 |
| hold_gain_db | 44.64 | 44.12 | 42.93 | 42.44 |
| reset_gain_db | 36.39 | 38.71 | 30.69 | 29.44 |
| e in hold, probe (mV) | +0.7 | +3.5 | +5.8 | +0.3 |

The landed cells read 71.95 and 59.77 degrees at tt, 76.23 and 54.29 at ss_cold and 62.93 and 70.55 at ff_hot in the same bench.

Drawn-channel bench on the schematic, `signoff sim signoff/channel.toml channel --corner C --schematic --samples 0 -j 1` (runs/crossed/channel.toml at the crossed corners):

| Corner | settling_error_pct, landed / attempt (channel_settling, within 0.1) | channel_current_ua, landed / attempt |
|---|---|---|
| tt | 0.0014 / -0.0105 | 931 / 1003 |
| ss_cold | 0.0025 / -0.0103 | 897 / 965 |
| ss_hot | 0.0070 / -0.0084 | 924 / 993 |
| ff_hot | 0.0126 / 0.0005 | 989 / 1061 |
| ff_hot_lv | 0.0287 / -0.0026 | 961 / 1032 |
| fs_hot_hv | 0.0006 / -0.0074 | 1047 / 1124 |

Whole circuit, `signoff sim signoff/sampler.toml settle --corner C --schematic --samples 0 -j 1` and the same with feedthrough:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| error_pct (settling, at most 0.1) | 0.0027 | 0.0386 | 0.0283 | 0.0089 |
| memory_error_pct | 0.0027 | 0.0412 | 0.0251 | 0.0061 |
| ratio_db (feedthrough, at most -40) | -86.6 | -81.0 | -78.5 | -89.1 |

Channel A alone at 20 MS/s, `signoff sim signoff/sampler.toml sample20 --corner C --schematic --samples 0 -j 1`:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| hold_cm_error_mv (hold_common_mode_single, at most 25) | 1.14 | 2.96 | 7.81 | 0.53 |
| sndr_db | 70.40 | 73.04 | 63.02 | 63.25 |

At ff_hot signoff printed the row as not measured, because 0.53 mV is so far below the 25 mV limit that it suspects a unit error and asks for `as_printed = ["hold_cm_error_mv"]` on the bench. The figure itself is the deck's own, in mV.

## How it got there

The first sizing had the copy and the new xm1, xmc and xm2 but the landed pair and output stage. The probe put e at +1.0, +1.6, +8.6 and +1.0 mV (tt, ss_cold, ss_hot, ff_hot), and sample40 at tt read 9.3 mV. But the CM crossover in hold had fallen from 28 to 15 MHz at tt, and channel_settling read 0.074% at ss_cold and 0.183% at ss_hot. With the hold CM pulled back to 0.540 V at ss_hot (a narrower xm2), ss_hot still read 0.054%. Both causes were there: the slower CM loop, and xqp out of saturation once the hold CM sits at mid-supply on 1.25 V. The doubled CMFB pair and the output stage of crossed_channel_settling-2 mended both.

The copy tracks the OTA to a few percent only where its devices are in the same model bin as the OTA's. The PMOS sources (8.64 um) share the bin of the OTA's sources (at least 7 um), but the NMOS sink copies (2.41 um) and xm1 (2 um) do not, and their ratio to the OTA's devices moves by 6 to 12% between tt and ff_hot. The least-squares trim absorbs that at the four locked corners, and the residual is the 5 mV spread of e above.

## Why it was not adopted

On the schematic the attempt meets hold_common_mode and hold_common_mode_single at all four corners and keeps every row that the landed channel meets among those run: ota_stability, cmfb_stability, channel_settling (also at ff_hot_lv and fs_hot_hv), settling, feedthrough and power. It is a candidate on the schematic.

It was not adopted because the drawn channel was not changed, and sign-off judges these rows on its extraction. The drawn OTA splits every device into fingers of 2.5 to 5 um, which the lvt models bin differently from the schematic's single wide devices, and the copy only tracks where its devices bin like the devices they copy. Its sizes and the xm2 trim must therefore be set again on the extraction of a redrawn channel.

The attempt costs about 72 uA a channel (931 to 1003 uA at tt in the channel bench) and 0.19 mW at tt in sample40. The settle bench's reset memory doubled at ss_cold (memory_error_pct 0.041% against 0.021% on the landed cells in the same bench, where error_pct read 0.0099%), and the loop margin at ff_hot fell from 62.93 to 60.90 degrees. With vbpc raised for the output cascodes, the PMOS diodes of the output mirror (xpa, xpb) have only 0.02 V of margin at tt and the slow corners and are 0.017 V into triode at ff_hot (probe). The copy follows the resulting source current, which is why the hold CM stays put, but it leaves little room for the supply and temperature between the corners. wake, wake_ramp, powerdown, offset and the model were not run on these cells, nor any mismatch sample.

## Next

Draw the copy in the OTA's finger widths (4.5 um PMOS, 2.5 um NMOS) and xm1 in the CM sinks' finger width, then trim xm2 on the extraction at the four corners with the probe (probe.toml beside this note, `signoff sim runs/attempts/hold_common_mode-3/probe.toml hold_op --corner C --schematic`, which prints e, the balance currents and the drain margins). Give the diode side of the output mirror its own cascode bias, so that xpa keeps its margin while the output cascodes get the higher vbpc. Run powerdown (the copy adds lvt PMOS leakage in idle) and offset on the result.
