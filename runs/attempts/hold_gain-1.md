# hold_gain, attempt 1: first-pass OTA

Run: `signoff sim signoff/sampler.toml loop --corner C`, first-pass sh_ota (symmetrical current-mirror OTA, pfet_01v8_lvt pair 80/0.35, 90 uA tail, flipped-voltage-follower mirror inputs, cascoded NMOS sinks and PMOS sources, 400 fF on each output).

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| hold_gain_db | 45.5 | 45.2 | 43.8 | 42.3 |
| reset_gain_db | 35.6 | 35.3 | 28.1 | 34.9 |

The PMOS output side cannot get the output resistance it needs in about 0.4 V of headroom at 1.25 V and 150 uA a branch.
