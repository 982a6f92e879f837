# hold_gain and reset_gain, attempt 3: the OTA of offset attempt 3

Run: `signoff sim signoff/sampler.toml loop --corner C` on the cells of runs/attempts/offset_mismatch-3/ (schematic). Hold gain is the lowest of the swings 0, +-0.1 and +-0.2 V per side.

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| hold_gain_db | 58.5 | 59.0 | 55.5 | 56.1 |
| reset_gain_db | 55.2 | 53.4 | 41.1 | 55.1 |
| DM margin in reset (deg) | 51.6 | 57.9 | 60.6 | 44.4 |
| CM margin in reset (deg) | 40.6 | 36.4 | 50.7 | 52.3 |

At zero swing the hold gain was 60 to 64 dB. At +0.2 V the PMOS cascode runs out of headroom at 1.25 V, since the source (680/2, 0.19 V of overdrive) and the cascode (680/1, 0.14 V) need about 0.4 V of the 0.42 V left above the output. The reset gain met 40 dB at every corner because the sinks keep their cascode in saturation with Vg at 0.231 vdd.

The cells were not adopted because of the loop margins above (runs/attempts/offset_mismatch-3.md). The landed OTA still reads 41.6 to 45.6 dB in hold and 25.6 to 32.6 dB at the reset level. With three attempts recorded, both rows stay in signoff/pending with the landed figures.
