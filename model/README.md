# Behavioural model

The SNDR and SFDR rows are judged on this model, because a 4096-sample record with mismatch at every corner is far too long for the transistors. Each channel is described by a handful of parameters, all fitted to one transistor run of both channels (channel_pair, which wraps the product's sampler_core, with the extracted sh_channel, the real phase_gen and bias_gen) at the corner and mismatch sample being judged. The model then builds a coherent record of 4096 interleaved samples at 40 MS/s and measures it with the same spectrum code as the sample40 bench (sampler/measure.py).

## Channel equations

For a differential input x at the sampling instant, a channel's settled held value is

    F(x) = offset + gain x + second x^2 + third x^3

and the value that the next stage reads at the end of the hold is

    y[n] = (1 - hold_error) ((1 - memory) F(x[n]) + memory y[n-1]) + feedthrough (x_end[n] - x[n])

where y[n-1] is the same channel's previous held value and x_end[n] is the input when the hold is read, 37 ns after the sampling instant. Channel A takes the even samples and channel B the odd ones, each at n / 40 MHz + delay.

| Parameter | Printed as | Meaning | Taken from |
|---|---|---|---|---|
| offset | offset_a_mv | settled held value at zero input | cubic fit over six DC levels |
| gain, second, third | gain_a, second_a_per_v, third_a_per_v2 | static transfer | the same fit |
| memory | memory_a_ppm | share of the previous held value left in the next | the same fit, from the level changes |
| delay | delay_a_ps | sampling instant after the clock pin falls, R C1 lag included | full-scale ramp through the input R |
| hold_error | hold_error_a_ppm | shortfall of the read against the settled value | hold held through the clock stop |
| slew, hold_tau | slew_a_v_per_ns, hold_tau_a_ns | hold transient behind hold_error | the same hold |
| feedthrough | feedthrough_a_db | in-phase share of a 9 MHz input in a holding output | both channels holding, clock stopped |

Channel B's figures end in `_b`. The delay is negative because the R C1 network lags the source by about 1 ns, more than the 0.5 to 1.7 ns from the clock pin to the phi1e edge.

Droop, the slow tail of the hold and the kick that the other channel's track start gives a holding output are all static while the converter runs, so they end up in F. They are not separate parameters.

## Noise

Every held value gets Gaussian noise from a fixed-seed generator (the mismatch seed plus one), with a variance of

    2kT/C1 + hold^2 + 9 reset^2

C1 is 0.5 pF per half. hold and reset are the rms differential output noise of one channel held in hold and in reset, from `.noise` between 1 MHz and 20 GHz at the corner's temperature. The held value is the hold minus the reset level taken about 37 ns earlier, which cancels slower noise, so the band starts at 1 MHz. The reset noise is stored with the offset and reaches the held value with the hold's noise gain of about 3, hence the factor 9. ngspice has no periodic noise analysis, so this is an estimate.

The noise deck (benches/model/noise.sp) cannot use the transient's circuit, because in hold the virtual grounds and the CMFB sense node have no DC path and `.noise` needs an operating point. The bench copies the extracted sh_channel out of the netlist with vgp, vgn and cms as extra pins (sh_channel_open), and 1 GH chokes set those nodes as the reset leaves them. It runs as a second ngspice process without KLU, since KLU breaks `.noise`. Its channel copies draw their own mismatch, which matters little for noise.

The noise deck also feeds 1 uA into a lone res_high_po of the input resistors' size and checks its noise density against sqrt(4kTR). The bench fails if the ratio (poly_noise_ratio) is outside 0.9 to 1.1.

## The transient

benches/model/transient.sp runs channel_pair from benches/include/channel_pair.spice with the clock of the other decks (falling edges at 17.55 ns + k 25 ns). The bench writes the input sources from model/schedule.py into the run folder. Every input change comes 3 ns after a clock falling edge.

| Slots (clock edges) | Input (V differential) | Used for |
|---|---|---|
| 0 to 8 | 0 | start-up, and the drift of the held value after it |
| 9 to 26 | 0.4, 0.133, -0.4, -0.133, 0.267, -0.267, three edges each | static fit and memory |
| 27 to 30 | ramp from 0.4 to -0.4 over 100 ns | sampling delay |
| 31, 32 | -0.4 | the value before the step |
| 33 to 35 | 0.4, and the clock stops 6 ns after edge 35 | the full-scale step, hold settling |
| then | 40 ns later, one period of a 0.4 V 9 MHz cosine | feedthrough |

Three edges a level let the channels take turns: the first sample of a level remembers the last level but sees no input change while it holds, the second sees both, and the third sees only the change to the next level. That keeps memory and feedthrough apart in the fit.

The held value at zero input still drifts by a few tenths of a mV when the levels start, with a time constant of 60 to 95 ns. We fit an exponential to the start-up samples of both channels and carry it as one more column of the level fit, rather than pay for another 150 ns of start-up.

## Figures

The bench prints every parameter of both channels, and:

| Figure | Meaning |
|---|---|
| sndr_db, sfdr_db | 4096-sample record at 40 MS/s, 919 cycles (8.975 MHz), 0.4 V amplitude, with noise |
| sndr_noiseless_db, sfdr_noiseless_db | the same record without noise, to compare with sample40 |
| agreement_mv | the model's held value of the first sample after the full-scale step, against the transistors' |
| step_error_mv | that sample against the settled value of the channel's next sample held through the clock stop, as the settle bench defines it |
| step_error_model_mv | the model's first sample after the step against its own steady value at that input |
| skew_ps | delay of A less delay of B, held within ±30 ps (the architecture's skew budget) by the row sampling_skew at the four corners without mismatch |
| noise_ktc_uv, noise_hold_uv, noise_reset_uv, noise_total_uv | the noise terms, rms |
| drift_tau_ns | time constant of the start-up drift |
| transient_seconds, noise_seconds | ngspice's analysis time of each process |

The bench also writes channels.json into its run folder, with both channels' parameters, the noise sigma and the noise seed (model/saved.py), so that the datasheet's spectrum plot and `make sweep-sndr` can rebuild the record without another transistor run.

The channel-pair decks wrap the product's own sampler_core, so a slip in the clock wiring of one channel moves the model's delays. The planted fault tests/faults/phase_b_clock_pair.patch puts two inverters in channel B's clock path, and the sampling_skew row must then fail. On the tree of commit 1d6233c it read -174 ps at tt and -397 ps at ss_cold (`signoff sim signoff/sampler.toml model --corner C --samples 0` on a patched copy).

Run it with `signoff sim signoff/sampler.toml model --corner tt --samples 0`. The tests are in tests/test_model.py (each function on signals with a known answer) and tests/test_model_bench.py (the whole fit on a synthetic channel pair).

## Limits

- The hold-settling fit needs at least five points between 10% and 0.1% of the hold's swing. The transient's largest step is 1 ns, so a hold that settles much faster than the landed one can fail the fit (it did on two samples of runs/attempts/sndr-3.md at tt). The landed channel has not failed it.
- kT/C is taken for C1 = 0.5 pF (model/noise.py), the landed value. A design with other capacitors needs that constant changed.
- The factor 9 on the reset noise is the square of the hold's noise gain of about 3. A charge balance on the virtual grounds, with the correlation between the reset-level read and the instant the reset noise is frozen, gives about 8.0 at tt and 7.2 at ss_cold (runs/attempts/sndr-1.md), so the estimate is about 3% high at tt.

## Results

`signoff sim signoff/sampler.toml model --corner C --samples 0`, run by hand on the tree of commit 9ef8bcb (extracted sh_channel, the bias_gen before the mend of its supply detector), no mismatch. The CI run named in the top-level README gives every corner with its ten mismatch samples.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| sndr_db (with noise) | 47.5 | 48.6 | 47.1 | 45.6 |
| sfdr_db (with noise) | 71.6 | 71.4 | 61.5 | 56.0 |
| sndr_noiseless_db | 69.0 | 68.8 | 60.4 | 54.4 |
| sfdr_noiseless_db | 69.4 | 72.1 | 60.7 | 55.5 |
| agreement_mv | 0.051 | 0.035 | 0.080 | 0.025 |
| noise_total_uv (kT/C, hold, reset) | 1087 (129, 697, 275) | 968 (123, 602, 249) | 1124 (138, 695, 291) | 1236 (138, 813, 307) |
| third_a_per_v2, third_b_per_v2 | -0.0078, -0.0077 | -0.0069, -0.0046 | -0.021, -0.021 | -0.038, -0.037 |
| memory_a_ppm, memory_b_ppm | -120, -98 | -465, -472 | -364, -370 | 27, -85 |
| skew_ps | 1.5 | -8.6 | -4.0 | 5.2 |
| ngspice analysis time, transient + noise (s) | 50.6 + 3.3 | 71.5 + 5.3 | 60.8 + 3.5 | 48.5 + 6.0 |

Without noise the model agrees with the transistor sample40 bench on the same extracted channel: at tt sample40 reads 68.8 dB SNDR and 69.2 dB SFDR against the model's 69.0 and 69.4 dB, and at ff_hot 55.1 and 56.0 dB against 54.4 and 55.5 dB, where the third-order term sets both. The feedthrough bench on the extracted channel reads -71.3 dB at tt, against the model's -72.0 dB. With noise the estimate is about 1.1 mV rms a held value, which alone holds the SNDR near 48 dB. Most of it is the hold and reset noise of the OTA, not kT/C. The sndr row therefore stands or falls on the noise estimate and on the channel offset difference, which lands at fs/2. Two mismatch samples at tt read 42.3 and 46.4 dB with noise (43.8 and 52.9 dB without), with offset differences of 3.4 and 0.9 mV. Two samples at ss_cold read 42.0 and 45.8 dB. There the skew is -44 and -111 ps (in the second sample the phi1e edges themselves are 117 ps apart), and the reset memory grows to between -360 and -1770 ppm, so the first sample after a full-scale step is about 1 mV (0.28%) off its settled value.
