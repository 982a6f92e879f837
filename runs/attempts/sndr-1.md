# sndr, attempt 1: where the noise comes from, and half the OTA's mirror gain

The first attempt halved the current gain of the OTA's mirrors and doubled the input pair's current, which keeps the output branches as they were and cuts the noise of a held value by about a fifth. Its cell is kept beside this note (sndr-1/sh_ota.spice). The landed channel is unchanged, and the row stays missed.

## Where the noise comes from

The model's noise deck was copied to a scratch deck and run on the schematic channel at tt, with the `.noise` lines given a points-per-summary count so that ngspice keeps every device's output density (noise1 and noise3 plots). Each density was squared and integrated over the model's band (1 MHz to 20 GHz). The per-device totals in the noise2 plot do not add up to onoise_total in this ngspice, so they were not used. The device sums match the deck's totals (692.8 uV in hold, 279.5 uV in reset). The run folder of `signoff sim signoff/sampler.toml model --corner tt --schematic --samples 0` on commit c7c1b6e gave the deck and netlists.

| Devices (both halves) | Role | Hold (uV rms) | Reset (uV rms) | Share of the held-value variance (%) |
|---|---|---|---|---|
| xda, xdb | mirror inputs (follower diodes) | 448 | 172 | 38.9 |
| xip, xin | input pair | 276 | 105 | 14.7 |
| xia, xib | follower current sources | 225 | 87 | 9.9 |
| xka, xkb | follower current sinks | 223 | 86 | 9.7 |
| xfa, xfb | turn-around mirror outputs | 192 | 79 | 7.8 |
| xsp, xsn | output sinks | 138 | 58 | 4.1 |
| xpa, xpb | PMOS diodes | 108 | 44 | 2.4 |
| xca, xcb | follower cascodes | 97 | 45 | 2.3 |
| xup, xun | output sources | 97 | 42 | 2.1 |
| xcp, xcn | CM sinks | 95 | 41 | 2.0 |
| xsbp1, xsbn1 | C2 reset switches | 0 | 51 | 2.0 |
| xsop, xson | reset switches | 2 | 33 | 0.8 |
| everything else, bias_gen included | | | | 1.6 |

The share counts hold^2 + 9 reset^2 + 2kT/C1 (1095 uV in all, kT/C 129 uV, 1.4%). The OTA makes 97% of the noise, and its mirror input node alone (xda, xia, xka with the pair) makes three quarters. The mirror devices are nfet_01v8_lvt near moderate inversion. Their drain current noise per unit gm is 2.2 (xda) and 2.5 (xka, whose drain is only 12 mV above its saturation voltage) times that of the pfet pair. Every noise current at that node reaches the outputs with the mirror gain of 2 (sinks) and 3 (sources), like the signal, and in a single-stage OTA the integrated output noise grows with that gain, because the bandwidth follows B gm_pair while the input-referred noise does not fall.

## Is the model's figure what the held value sees

The held value is the output at the end of hold less the output 0.3 ns before phi1e falls. Charge conservation on a virtual ground (C1 = C2 = C3 = C, parasitic Cp) gives, for the differential virtual-ground error e_h in hold and e_r frozen in reset when phi1 opens,

    held = x + (3 + p) e_h - (2 + p) e_r(freeze) - e_r(read),  p = Cp / C

so the offset cancels and the reset noise enters twice. An AC source in series with the OTA's input in the hold configuration gives 3 + p = 3.32 at 5 MHz (tt), and the reset spectrum's autocorrelation at the 0.66 ns between the read and the freeze (0.3 ns plus phi1e_lead) is 0.34. The reset term's factor is then 2.32^2 + 1 + 2 x 0.34 x 2.32 = 8.0, against the model's 9, so the model overstates the total by about 3% at tt (1058 against 1095 uV). At ss_cold the longer phi1e lead lowers the correlation to about 0.17 and the factor to about 7.2. The band is right: the hold minus reset difference removes noise below about 4 MHz (1/(2 pi 37 ns)), 90% of the reset noise lies below 750 MHz and 99% below 6.4 GHz. The model's figure is therefore a fair, slightly pessimistic estimate, and no change of the model is proposed.

## What changed

| Device | Landed | Attempt 1 | Reason |
|---|---|---|---|
| xt (tail) | 144/1, 120 uA | 288/1, 240 uA | twice the pair current |
| xip, xin | 80/0.35 | 120/0.35 | pair gm up by about half at the higher current |
| xda, xdb | 10/0.3 | 20/0.3 | same current density, so the mirror gain halves (1 to the sinks, 1.5 to the sources) |

The output branches, the turn-around and the CMFB keep their currents, so the OTA draws about 120 uA more at tt. The transconductance B gm_pair falls by about a quarter, and the mirror pole rises.

## Figures

Runs: `signoff sim signoff/sampler.toml BENCH --corner C --schematic [--samples 10]` on commit c7c1b6e with sndr-1/sh_ota.spice in place of cells/sh_ota.spice. The landed column is the same command on c7c1b6e as it stands. The mismatch seeds are fixed, so sample k is the same draw in both columns.

| Figure | Landed, tt | Attempt 1, tt | Landed, ff_hot | Attempt 1, ff_hot |
|---|---|---|---|---|
| sndr_db, mean over 10 samples | 45.26 | 47.21 | 43.23 | 44.56 |
| sndr_db, sigma | 2.41 | 2.39 | 2.10 | 2.13 |
| sndr_db, mean - 3 sigma (row, at least 48) | 38.03 | 40.05 | 36.92 | 38.18 |
| sndr_noiseless_db, mean | 51.39 | 52.78 | 46.94 | 47.37 |
| noise_total_uv (hold, reset), typical sample | 1093 (689, 280) | 840 (524, 214) | 1238 (806, 310) | 960 (625, 239) |
| offset difference, rms over the samples (mV) | 2.25 | 1.81 | 2.34 | 1.83 |
| skew_ps, rms over the samples | 10.9 | 11.7 | 9.7 | 7.6 |
| model_agreement (mV, nominal run) | 0.026 | 0.029 | 0.228 | 0.250 |

| Row and figure | Landed | Attempt 1 |
|---|---|---|
| ota_stability, DM margin at ff_hot (hold, reset) | 67.4, 62.9 deg | 69.0 deg (worst) |
| ota_stability, DM margin at ss_cold | 76.2 deg | 80.7 deg |
| cmfb_stability, CM margin at ff_hot, ss_cold | 70.5, 54.3 deg | 70.2, 53.1 deg |
| reset DM crossover at ss_cold | 131.7 MHz | 125.3 MHz |
| settling (settle.error_pct) at ss_cold, ff_hot | | 0.049%, 0.042% |
| channel_settling (channel.settling_error_pct) at ss_cold, ff_hot | | 0.0082%, -0.022% |
| feedthrough at ss_cold | | -83.7 dB |

The loop figures come from the `loop` bench, the settling figures from `settle` and `channel`, all on the schematic.

## Where the rest comes from

The noise fell from 1093 to 840 uV at tt. The noise deck on the same cells puts the mirror inputs at 34% of the held-value variance, the turn-around outputs and the pair at 13% each. The spread over the samples did not move (sigma 2.4 dB at tt), because the offset difference sets it: the sample with 3.06 mV of difference reads 43.6 dB and the one with 0.04 mV reads 49.9 dB. At ff_hot the gain difference between the channels (up to 0.68%, an image at fs/2 - fin near -49 dB) and the third-order term (54.4 dB on the landed channel without mismatch) add to it. The hold gain is 41 dB at ff_hot, so the 6% gain error moves between the channels with the OTA's mismatch.

## Why it was not adopted

The row misses by about 8 dB at tt and 10 dB at ff_hot. The cell kept every met row that was run (stability, settling, channel settling, feedthrough), but the power at tt was not simulated (estimated at 3.1 mW from the OTA current, against 3.5 mW), and sample40, offset, wake and the extracted channel were not run.

## Next

The noise of a held value must fall by another 3 dB or more, and the offset difference by a factor of three. Attempt 2 takes the capacitors up by half on top of this OTA.
