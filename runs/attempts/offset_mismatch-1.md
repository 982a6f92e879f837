# offset_mismatch, attempt 1: first-pass and second-pass channels

Runs: `signoff sim signoff/sampler.toml offset --corner tt --samples 30` (30 fixed-seed mismatch samples at tt).

| Channel cells | mean (mV) | sigma (mV) | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|
| first pass (reset gain about 31 to 35 dB) | 0.81 | 3.11 | -8.5 | 10.2 |
| second pass, Vg at 0.22 vdd (reset gain about 42 dB, since reverted) | 0.00 | 1.48 | -4.4 | 4.4 |

Both miss the +-1.5 mV row by a wide margin. The plan expected the reset to leave only 3 Vos (1/(1 + A_reset) - 1/A_hold) of the OTA offset, a few tenths of a millivolt.
