# crossed_channel_settling, attempt 1: a wider output cascode on a higher cascode bias

The drawn channel misses channel_settling at ff_hot_lv (0.139%) and fs_hot_hv (0.233%) because the OTA's output PMOS cascode xqp leaves saturation at the high output in hold (runs/crossed/README.md, probe hold_headroom). To first order the cascode's margin is vbpc + |Vth| minus the output, whatever its width, while the source xup keeps about 0.13 V more than it needs at every corner. So we raised vbpc and widened the cascode: vbpc moves the split of the headroom towards xqp, and the wider cascode's lower gate drop gives some of it back to xup.

| Device | Landed | Attempt 1 |
|---|---|---|
| xbp2, the vbpc diode | 1/0.6 | 1.9/0.6 |
| xqp, xqn | 100/0.5 | 200/0.5 |

The cell is kept beside this note (crossed_channel_settling-1/sh_ota.spice). sh_cmfb and sh_channel are the landed ones.

## Figures

All runs are on the schematic, on commit c497b63 with the attempt's sh_ota in cells/ and in the channel configuration's schematics (build/layout/, which the channel configuration reads as its schematic).

channel_settling, `taskset -c 6 signoff sim runs/crossed/channel.toml channel --corner C --schematic --samples 0 -j 1 --out build/ch.c1.C`, and `signoff/channel.toml` for the locked corners. The landed figures are the same command on the landed cells.

| Corner | Landed (%) | Attempt 1 (%) | Landed hold CM (V) | Attempt 1 hold CM (V) |
|---|---|---|---|---|
| ff_hot_lv | 0.0287 | -0.0132 | 0.637 | 0.696 |
| fs_hot_hv | 0.0006 | -0.0440 | 0.783 | 0.839 |
| tt | 0.0014 | -0.0003 | 0.609 | 0.677 |
| ss_cold | 0.0025 | -0.0015 | 0.530 | 0.591 |
| ss_hot | 0.0070 | 0.0004 | 0.540 | 0.609 |
| ff_hot | 0.0126 | -0.0053 | 0.768 | 0.823 |

Loop bench, `signoff sim signoff/sampler.toml loop --corner C --schematic --samples 0 -j 1`:

| Corner | dm_phase_margin_deg (at least 60) | cm_phase_margin_deg (at least 45) | hold_gain_db |
|---|---|---|---|
| ff_hot | 56.96 | 70.78 | 42.53 |
| ss_cold | 69.47 | 59.05 | 43.95 |

Margins at the high output, probe hold_headroom (`signoff sim runs/crossed/probes.toml hold_headroom --corner C --schematic --at ocm=0.607 --at swing=0.193`, ocm=0.809 at fs_hot_hv, the drawn channel's hold CM at those corners):

| Corner | xup margin, landed / attempt (V) | xqp margin, landed / attempt (V) |
|---|---|---|
| ff_hot_lv | +0.086 / +0.021 | -0.128 / -0.019 |
| fs_hot_hv | +0.064 / -0.000 | -0.200 / -0.068 |

## Where the rest comes from

The sum of the two margins is what the supply leaves above the high output less both saturation voltages, and no split of it can do more than share it out. The wider cascode's lower saturation voltage raised the sum from -0.042 to +0.002 V at ff_hot_lv and from -0.136 to -0.068 V at fs_hot_hv, so at fs_hot_hv at least one device stays out of saturation whatever vbpc is. A second xbp2 width (2.2 um) put xqp at 0.000 V and xup at -0.007 V at ff_hot_lv, and both at -0.03 to -0.05 V at fs_hot_hv.

The hold CM rose by 55 to 70 mV at every corner. The changed output stage moves the CM sink current that the OTA needs, and the CMFB's fast path corrects only part of such a change (runs/attempts/hold_common_mode-3.md).

## Why it was not adopted

ota_stability drops to 56.96 degrees at ff_hot against 60 (landed 62.93 in the same bench), in the reset phase. The doubled cascode adds gate and junction capacitance at up and un, which pulls a pole towards the crossover. 480 fF instead of 400 fF of output compensation bought only 0.6 degrees (57.60). A cascode of 100/0.35 instead took xqp further out (-0.115 V at ff_hot_lv) and cost 2.3 dB of hold gain.

The schematic cannot show the row itself. The landed schematic already meets channel_settling at both crossed corners (0.029% and 0.0006%), while Magic's extraction of the drawn channel misses it (0.139% and 0.233%). The drawn channel splits every device into fingers of 2.5 to 5 um (xup is 24 fingers of 4.5 um, xqp 20 of 5 um), and the lvt models bin by finger width, so the drawn OTA runs at other operating points than the schematic's single wide devices. The merged-finger extraction that the whole-circuit benches use gives a third answer (-0.080% at ff_hot_lv and -0.065% at fs_hot_hv, `signoff sim runs/crossed/sampler.toml channel --corner C --samples 0`). No settle or feedthrough run was made on these cells.

## Next

A smaller saturation voltage on both output PMOS (attempt 2) and a hold CM that stays at mid-supply at fs_hot_hv (attempt 3).
