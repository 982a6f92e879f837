# crossed_channel_settling, attempt 3: the output stage of attempt 2 with the hold CM at mid-supply

At fs_hot_hv the drawn channel holds its outputs at a CM of 0.809 V, 84 mV above mid-supply, so the high output leaves xqp 84 mV less than a centred CM would. This attempt runs the cells of runs/attempts/hold_common_mode-3/, which keep the output stage of attempt 2 (xqp 140/0.5, xbp2 1.6/0.6) and add an OTA balance copy that holds the hold CM near mid-supply at every corner. Its cells and the full description are with that note.

## Figures

Schematic, commit c497b63 with the cells of hold_common_mode-3 in cells/ and build/layout/. channel_settling from `taskset -c 6 signoff sim runs/crossed/channel.toml channel --corner C --schematic --samples 0 -j 1 --out build/ch.m7.C` (signoff/channel.toml at the locked corners):

| Corner | Landed (%) | Attempt 3 (%) | Landed hold CM (V) | Attempt 3 hold CM (V) | Mid-supply (V) |
|---|---|---|---|---|---|
| ff_hot_lv | 0.0287 | -0.0026 | 0.637 | 0.611 | 0.625 |
| fs_hot_hv | 0.0006 | -0.0074 | 0.783 | 0.698 | 0.725 |
| tt | 0.0014 | -0.0105 | 0.609 | 0.692 | 0.675 |
| ss_cold | 0.0025 | -0.0103 | 0.530 | 0.650 | 0.625 |
| ss_hot | 0.0070 | -0.0084 | 0.540 | 0.643 | 0.625 |
| ff_hot | 0.0126 | 0.0005 | 0.768 | 0.725 | 0.725 |

The channel bench drives vr and vg from bench sources (0.33 V and 0.185 vdd), so its hold CM is not the hold_common_mode figure (sample40 in hold_common_mode-3.md).

Loop bench, `signoff sim signoff/sampler.toml loop --corner C --schematic --samples 0 -j 1` with the bench change of hold_common_mode-3 (loop.diff):

| Corner | dm_phase_margin_deg (at least 60) | cm_phase_margin_deg (at least 45) | hold_gain_db |
|---|---|---|---|
| ff_hot | 60.90 | 80.69 | 42.44 |
| ss_cold | 72.31 | 65.49 | 44.12 |

The landed cells read 62.93, 70.55 and 41.64 at ff_hot and 76.23, 54.29 and 45.60 at ss_cold in the same bench.

Margins at the high output, probe hold_headroom with a swing of 0.193 V:

| Corner | ocm (V) | xup margin (V) | xqp margin (V) | Hold gain there (dB) |
|---|---|---|---|---|
| ff_hot_lv | 0.607, the landed drawn channel's CM | +0.030 | -0.021 | 39.01 |
| ff_hot_lv | 0.611, attempt 3's CM on the schematic | +0.029 | -0.025 | 39.02 |
| fs_hot_hv | 0.809, the landed drawn channel's CM | +0.013 | -0.059 | 40.24 |
| fs_hot_hv | 0.698, attempt 3's CM on the schematic | +0.028 | +0.045 | 41.48 |

The probe was run as `signoff sim runs/attempts/hold_common_mode-3/probe.toml hold_headroom --corner C --schematic --samples 0 -j 1 --at ocm=V --at swing=0.193`. Its deck is runs/crossed/probes/hold_headroom.sp with the loop bench change of hold_common_mode-3 (the transconductance probe's cmc through a unity VCVS), because the OTA's balance copy would otherwise feed current into the hold probe's cmc. It reads the landed cells exactly as the original does. The landed cells read +0.086 and -0.128 V at ff_hot_lv and +0.064 and -0.200 V at fs_hot_hv on the unchanged probe.

## Where the rest comes from

At ff_hot_lv the hold CM already sits at mid-supply (0.611 V against 0.625 V), so the balance copy gives xqp nothing there, and it stays 0.025 V in triode at the high output. The two margins add up to +0.004 V, because the 1.25 V supply leaves about 0.44 V above the high output and the two PMOS need about as much. Only smaller saturation voltages can add to that sum, for example a wider xup with a wider xpa, which loads pa and pb and so costs loop margin at ff_hot, or less current in the output branch. At fs_hot_hv both devices are now in saturation, with 0.028 and 0.045 V to spare.

## Why it was not adopted

channel_settling is met at all six corners on the schematic, and the loop, settle and feedthrough rows hold at the four locked corners (hold_common_mode-3.md). As with attempts 1 and 2, the schematic cannot show the row, because the landed schematic meets it at both crossed corners too. The row's figure comes from an extraction of the drawn channel, and the layout was not changed. The cells are those of hold_common_mode-3 and share its verdict.

## Next

Redraw the channel with the balance copy and the 140 um cascodes in the OTA's finger widths, extract it, and run the crossed channel bench at ff_hot_lv and fs_hot_hv. If ff_hot_lv still misses, xqp needs about 0.03 V more there, which calls for a smaller saturation voltage on the source side.
