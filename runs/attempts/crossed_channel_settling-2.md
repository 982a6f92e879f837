# crossed_channel_settling, attempt 2: a smaller step of the same kind that keeps the ff_hot loop margin

Attempt 1 showed that the output cascode's margin follows vbpc and that a wider cascode gives back some of the headroom, but its doubled width took the reset-phase loop margin at ff_hot below 60 degrees. Here the cascode is 1.4 times wider and vbpc rises less.

| Device | Landed | Attempt 1 | Attempt 2 |
|---|---|---|---|
| xbp2, the vbpc diode | 1/0.6 | 1.9/0.6 | 1.6/0.6 |
| xqp, xqn | 100/0.5 | 200/0.5 | 140/0.5 |

The cell is kept beside this note (crossed_channel_settling-2/sh_ota.spice).

## Figures

Schematic, commit c497b63 with the attempt's sh_ota in cells/ and in build/layout/. channel_settling from `taskset -c 6 signoff sim runs/crossed/channel.toml channel --corner C --schematic --samples 0 -j 1 --out build/ch.c2.C` (signoff/channel.toml at the locked corners):

| Corner | Landed (%) | Attempt 2 (%) | Landed hold CM (V) | Attempt 2 hold CM (V) |
|---|---|---|---|---|
| ff_hot_lv | 0.0287 | 0.0011 | 0.637 | 0.653 |
| fs_hot_hv | 0.0006 | -0.0187 | 0.783 | 0.793 |
| tt | 0.0014 | 0.0008 | 0.609 | 0.638 |
| ss_cold | 0.0025 | 0.0014 | 0.530 | 0.556 |
| ss_hot | 0.0070 | 0.0028 | 0.540 | 0.569 |
| ff_hot | 0.0126 | 0.0035 | 0.768 | 0.780 |

Loop bench, `signoff sim signoff/sampler.toml loop --corner C --schematic --samples 0 -j 1`, against the landed cells in the same bench:

| Corner | dm_phase_margin_deg, landed / attempt (at least 60) | cm_phase_margin_deg, landed / attempt (at least 45) | hold_gain_db, landed / attempt |
|---|---|---|---|
| ff_hot | 62.93 / 61.13 | 70.55 / 70.74 | 41.64 / 42.32 |
| ss_cold | 76.23 / 72.94 | 54.29 / 56.60 | 45.60 / 44.28 |

Margins at the high output, probe hold_headroom at the drawn channel's hold CM (ocm 0.607 V at ff_hot_lv and 0.809 V at fs_hot_hv, swing 0.193 V):

| Corner | xup margin, landed / attempt (V) | xqp margin, landed / attempt (V) | Hold gain there, landed / attempt (dB) |
|---|---|---|---|
| ff_hot_lv | +0.086 / +0.028 | -0.128 / -0.031 | 38.55 / 39.12 |
| fs_hot_hv | +0.064 / +0.007 | -0.200 / -0.085 | 39.92 / 40.14 |

## Where the rest comes from

xqp keeps 0.03 V of triode at ff_hot_lv and 0.085 V at fs_hot_hv at the output levels that the drawn channel reaches there. The sum of the two margins (-0.003 and -0.078 V) is still short at fs_hot_hv, where the slow PMOS need the most saturation voltage and the drawn channel's hold CM sits 84 mV above mid-supply.

## Why it was not adopted

The stability rows hold (61.1 degrees at ff_hot is 1.8 degrees below the landed 62.9), and channel_settling is met at all six corners on the schematic. That does not show the row mended, because the landed schematic meets it at both crossed corners too (the drawn channel's fingers bin differently, see attempt 1). The figures that would decide it come from an extraction of a drawn change, and the layout was not changed. xqp also stays out of saturation at both crossed corners on the probe. No settle or feedthrough run was made on these cells.

## Next

Attempt 3 takes the hold CM at fs_hot_hv to mid-supply, which gives xqp the remaining 0.06 to 0.08 V there.
