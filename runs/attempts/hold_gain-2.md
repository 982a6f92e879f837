# hold_gain, attempt 2: second OTA and CMFB pass

Runs: loop and channel at every corner, and sample40 at tt, on the second-pass cells (now reverted).

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| hold_gain_db | 45.7 | 45.4 | 44.0 | 42.6 |
| reset_gain_db | 42.3 | 41.6 | 36.8 | 41.2 |

Tried, with the loop bench at every corner:
- Vg raised to 0.22 vdd with CM-injection capacitors: reset gain +6 to 8 dB, but whole-circuit settling at ss worse (doc/failures/sh-channel-vg-raise-settling.md), so it was reverted.
- A 0.7 um PMOS cascode: +2.6 dB in hold at every corner, but the hold CM fell and channel settling at ss_cold went to 0.82%.
- Wider sinks with their own cascode bias: lost Gm, ff_hot phase margin 56.6 degrees.
- A lower shared NMOS cascode bias: starved the input followers (Gm 1.6 mS).

At tt each output sees about 85 kohm through the PMOS source and 242 kohm through the NMOS sink. 60 dB needs about 370 kohm per output, six times the PMOS side's present output resistance. Gain boosting of the PMOS cascode within 1.25 V needs a level shift that was not found. A third attempt would change the output stage (for example a gain-boosted PMOS cascode with a level-shifted auxiliary amplifier).
