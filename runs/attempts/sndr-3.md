# sndr, attempt 3: larger mirror devices and the CMFB refresh on phi1e, on the attempt 1 OTA

The third attempt went back to the 0.5 pF capacitors and worked on the offset difference, which sets the spread of the SNDR over the samples. It kept the OTA of attempt 1, gave its mirror devices 1.5 times the area, and moved the CMFB refresh off the virtual grounds in hold. Its cells are kept beside this note: sh_ota.spice, sh_channel.spice (one changed line) and loop.sp (the same line in the loop bench's copy of the channel network). The landed channel is unchanged, and the row stays missed.

## What changed

| Item | Attempt 1 | Attempt 3 | Reason |
|---|---|---|---|
| xda, xdb | 20/0.3 | 24.5/0.37 | 1.5 times the area at the same W/L, for less threshold mismatch in the largest source of the OTA offset |
| xfa, xfb | 22.5/0.3 | 27.5/0.37 | the turn-around must keep the mirror's length |
| xsp, xsn | 20/0.3 | 24.5/0.37 | the same for the output sinks |
| sh_cmfb's refresh phases (the xcm line of sh_channel) | emptied in phi1, across the sense capacitors in phi2 | emptied in phi2, across the sense capacitors in phi1e | in hold no refresh capacitor hangs on a virtual ground, so the OTA offset no longer moves charge there every hold |

The refresh change is the candidate fix of the second offset_mismatch attempt, which moved the landed channel's offset difference from 3.11 to 2.46 mV sigma on the first-pass channel. It needs no new device, only the two phase pins swapped where sh_channel instantiates sh_cmfb.

## Figures

Runs: `signoff sim signoff/sampler.toml BENCH --corner C --schematic [--samples 10]` on a copy of commit c7c1b6e with the files of sndr-3/ in place of cells/sh_ota.spice, cells/sh_channel.spice and benches/loop.sp. The landed and attempt 1 columns are from the note of attempt 1. The mismatch seeds are fixed, so sample k is the same draw in every column.

| Figure | Landed | Attempt 1 | Attempt 3 |
|---|---|---|---|
| sndr_db at tt, mean, sigma | 45.26, 2.41 | 47.21, 2.39 | 48.03, 1.62 (9 samples) |
| sndr_db at tt, mean - 3 sigma (row, at least 48) | 38.03 | 40.05 | not measured (43.18 over 9 samples) |
| sndr_db at ff_hot, mean, sigma | 43.23, 2.10 | 44.56, 2.13 | 44.60, 2.02 |
| sndr_db at ff_hot, mean - 3 sigma | 36.92 | 38.18 | 38.54 |
| sndr_db at ss_cold, mean, sigma | | | 46.93, 2.97 |
| sndr_db at ss_cold, mean - 3 sigma | | | 38.02 |
| noise_total_uv at tt, ff_hot, ss_cold | 1093, 1238, | 840, 960, | 845, 970, 750 |
| offset difference, rms over the samples at tt, ff_hot (mV) | 2.25, 2.34 | 1.81, 1.83 | 1.33, 1.22 |
| offset difference, rms at ss_cold (mV) | | | 2.07 |
| skew_ps, rms over the samples at tt, ff_hot, ss_cold | 10.9, 9.7, | 11.7, 7.6, | 9.8, 6.2, 45.0 |
| gain difference, largest of the samples at ff_hot | 0.70% | 0.68% | 0.96% |
| model_agreement at tt, ff_hot (mV, nominal run) | 0.026, 0.228 | 0.029, 0.250 | 0.037, 0.267 (0.023 at ss_cold) |

At tt the model bench failed on sample 1: "the hold at 8.935e-07 s has 4 points between 10% and 0.1% of its swing" (model/extract.py, hold_settling, on the hold that the clock stop leaves running). ngspice took too few time points through the decay of that hold, so the row reads "not measured" at tt. The figures at tt are over the other nine samples.

| Row and figure | Attempt 1 | Attempt 3 |
|---|---|---|
| ota_stability, DM margin at ff_hot, ss_cold | 69.0, 80.7 deg | 66.1, 78.3 deg |
| cmfb_stability, CM margin at ff_hot, ss_cold | 70.2, 53.1 deg | 68.3, 51.9 deg |
| settling (settle.error_pct) at ss_cold, ff_hot | 0.049%, 0.042% | 0.043%, 0.0064% |
| channel_settling (channel.settling_error_pct) at ss_cold | 0.0082% | 0.0051% |
| channel_settling at ff_hot | -0.022% | **-0.272%** |
| hold CM in the channel bench at ff_hot | 0.770 V | 0.811 V |
| feedthrough at ss_cold | -83.7 dB | -83.2 dB |

## Where the rest comes from

The offset difference fell by about a third against attempt 1 at both corners, and the SNDR spread at tt from 2.4 to 1.6 dB. The noise did not change (845 against 840 uV at tt). At ff_hot the spread stayed at 2 dB, because the gain difference between the channels grew (up to 0.96%, an image near -46 dB) and the sample with the largest one reads 40.7 dB. At ss_cold the skew between the channels reaches 90 ps (45 ps rms) and sets the spread there. It is most likely the phi1e edges of the two phase_gen instances, which no change here touched, because the channels' own R C1 lag differs by only a few ps at tt and ff_hot.

Without the refresh change the channel bench at ff_hot reads -0.021% with a hold CM of 0.769 V (the same bench on the larger mirror devices alone), so it is the refresh change that loses channel_settling. With no refresh capacitor across the sense capacitors in hold, the CMFB's hold gain is higher and its charge walk different, and at ff_hot the hold CM climbs 40 mV closer to the PMOS sources' headroom. The settle bench at ff_hot, whose phases come from phase_gen, did not show it (0.0064%).

The larger mirror devices alone, with the landed refresh phases (sndr-3/sh_ota.spice with the landed sh_channel and loop bench), were run as well:

| Figure | Larger mirror devices alone |
|---|---|
| sndr_db at tt, mean, sigma | 47.24, 2.12 (8 samples) |
| sndr_db at tt, mean - 3 sigma | not measured (40.89 over 8 samples) |
| sndr_db at ff_hot, mean, sigma | 44.82, 1.85 |
| sndr_db at ff_hot, mean - 3 sigma | 39.28 |
| offset difference, rms at ff_hot (mV) | 1.59 |
| noise_total_uv at tt | 853 |
| offset difference, rms at tt (mV) | 1.70 |
| ota_stability, DM margin at ff_hot, ss_cold | 66.1, 78.3 deg |
| cmfb_stability, CM margin at ff_hot, ss_cold | 70.2, 53.1 deg |
| settling at ss_cold, ff_hot | 0.027%, 0.041% |
| channel_settling at ss_cold, ff_hot | 0.0058%, -0.021% |
| feedthrough at ss_cold | -83.6 dB |

It keeps every row that was run. On the eight draws that all three runs share at tt (samples 2 to 9), the rms offset difference is 1.97 mV for attempt 1, 1.70 mV for the larger mirror devices alone and 1.38 mV for attempt 3, so the two changes share the gain about equally. Samples 1 and 10 at tt failed in the model bench's hold fit as above.

## Why it was not adopted

It loses channel_settling at ff_hot, which the landed channel meets, and it misses the sndr row at every corner that was run. The power was not simulated, and sample40, offset, wake and the extracted channel were not run.

## Next

The best figure of the three attempts, 43.2 dB at tt over nine samples of attempt 3, is still about 5 dB short, and ff_hot and ss_cold stay near 38 to 40 dB. The noise of a held value is set by the OTA's topology: a current-mirror OTA whose mirror node carries the pair's noise and three more devices' with the mirror gain. It must come down to about 0.5 mV, which needs an OTA whose noise is set by its input pair (a folded or telescopic cascode, if the headroom at 1.25 V allows one), not a resized mirror. The offset difference must come down to about 0.5 mV rms, the gain difference at ff_hot below about 0.2% (a hold gain well above 41 dB), and the skew at ss_cold below about 20 ps, for which the sampling edge of both channels should come from one shared clock net rather than from each phase_gen.
