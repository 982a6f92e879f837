# sndr, attempt 2: C1, C2 and C3 up by half on the attempt 1 OTA

The second attempt kept the OTA of attempt 1 and took C1, C2 and C3 from 0.5 to 0.75 pF per half. Larger capacitors lower kT/C, load the OTA more in both phases and shrink every charge error against the held charge, so they act on the noise and on the offset difference at once. The cells are kept beside this note: sh_ota.spice is attempt 1's, sh_channel.spice has the capacitors at 19.15 um square, and loop.sp is the loop bench with the same capacitors in its copy of the channel network. The landed channel is unchanged, and the row stays missed.

## What changed

| Item | Attempt 1 | Attempt 2 | Reason |
|---|---|---|---|
| C1, C2, C3 (xc1p to xc3n) | 15.65 um square, 0.5 pF | 19.15 um square, 0.75 pF | lower kT/C and OTA noise, smaller share of switch and CMFB charge |
| OTA | attempt 1 | the same | |
| output compensation (xcop, xcon) | 400 fF | 400 fF | a smaller one gave the noise back (821 against 774 uV in the noise deck at 200 fF) |

The model's kT/C term still assumes 0.5 pF (C1 in model/noise.py), so it reads 129 uV where 0.75 pF gives 105 uV. That overstates the total by about 0.2%.

## Figures

Runs: `signoff sim signoff/sampler.toml BENCH --corner C --schematic [--samples 10]` on a copy of commit c7c1b6e with the three files of sndr-2/ in place of cells/sh_ota.spice, cells/sh_channel.spice and benches/loop.sp. The landed and attempt 1 columns are from the note of attempt 1.

| Figure | Landed, tt | Attempt 1, tt | Attempt 2, tt | Landed, ff_hot | Attempt 1, ff_hot | Attempt 2, ff_hot |
|---|---|---|---|---|---|---|
| sndr_db, mean over 10 samples | 45.26 | 47.21 | 48.16 | 43.23 | 44.56 | 45.75 |
| sndr_db, sigma | 2.41 | 2.39 | 2.19 | 2.10 | 2.13 | 1.87 |
| sndr_db, mean - 3 sigma (row, at least 48) | 38.03 | 40.05 | 41.59 | 36.92 | 38.18 | 40.12 |
| sndr_noiseless_db, mean | 51.39 | 52.78 | 53.88 | 46.94 | 47.37 | 48.77 |
| noise_total_uv (hold, reset), typical sample | 1093 (689, 280) | 840 (524, 214) | 775 (477, 198) | 1238 (806, 310) | 960 (625, 239) | 877 (565, 219) |
| offset difference, rms over the samples (mV) | 2.25 | 1.81 | 1.54 | 2.34 | 1.83 | 1.49 |
| skew_ps, rms over the samples | 10.9 | 11.7 | 11.2 | 9.7 | 7.6 | 8.6 |
| model_agreement (mV, nominal run) | 0.026 | 0.029 | 0.027 | 0.228 | 0.250 | 0.211 |

| Row and figure | Attempt 1 | Attempt 2 |
|---|---|---|
| ota_stability, DM margin at ff_hot, ss_cold | 69.0, 80.7 deg | 75.1, 83.1 deg |
| cmfb_stability, CM margin at ff_hot, ss_cold | 70.2, 53.1 deg | 70.2, 53.1 deg |
| reset DM crossover at ss_cold | 125.3 MHz | 97.0 MHz |
| settling (settle.error_pct) at ss_cold | 0.049% | **0.479%** (memory 0.503%) |
| settling at ff_hot | 0.042% | 0.037% |
| channel_settling (channel.settling_error_pct) at ss_cold, ff_hot | 0.0082%, -0.022% | 0.0988%, -0.0116% |
| feedthrough at ss_cold | -83.7 dB | -81.3 dB |

## Where the rest comes from

The noise fell by another 8%, less than the 18% that the capacitor ratio alone would give, because the next stage and the output compensation did not grow. The offset difference fell by 15%, against 33% if it were all charge against C, so most of it is the OTA offset that reaches the held value through the loop. The SNDR rose by about 1 dB at both corners, and the spread stayed near 2 dB, which the offset difference still sets (the worst sample, 2.7 mV, reads 44.6 dB at tt). In the noise deck the mirror inputs still make a third of the variance.

The reset no longer settles at ss_cold. The settle bench puts 0.50% of the previous held value into the next one, five times the row, and the channel bench, which has its own clean phases, sits at the edge of its row. The reset crossover fell from 125 to 97 MHz, but the memory grew much more than that, so the switches that empty C2 and C3 into the virtual grounds in reset (xsbp1, xsop) were checked next. Two further cuts on scratch copies, which were not run on the model, gave at ss_cold (`settle`, schematic):

| Variant, on top of attempt 2 | settle.error_pct at ss_cold |
|---|---|
| xcop 200 fF, mirror devices 1.5 times the area, CMFB refresh on phi1e | 0.270% |
| the same, and every channel switch 1.5 times as wide | 0.186% |

## Why it was not adopted

It loses the settling row at ss_cold, which the landed channel meets, and it still misses the sndr row by 6 to 8 dB. The power was not simulated, and sample40, offset, wake and the extracted channel were not run. The capacitors would also need a new layout of the channel.

## Next

Larger capacitors need an OTA that resets them faster at ss_cold, which costs current that the 3.5 mW power row leaves little room for. Attempt 3 goes back to the 0.5 pF capacitors and works on the offset difference instead.
