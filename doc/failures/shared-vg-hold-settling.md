# Holds moved by the other channel's track through a shared Vg

The settle bench used to stop the clock before the other channel tracked again and compared only the first sample after the full-scale step with that stretched hold. Every normal hold at 40 MS/s sees the other channel's track start 12.5 ns into it, so the bench now stops the clock after the other channel's next sample and compares every hold after the step with the same hold stretched, read where a normal hold ends. On the extracted channel it read 0.120% at ff_hot and 0.166% at ff, 1.25 V, 70 C with low R and C (limit 0.1%), where the old bench had read 0.076% at ff_hot. The worst hold was the last, read at its normal end against itself stretched, so the miss is not reset memory.

## Cause

Both channels took Vg from one 60 kOhm ladder with 1.8 pF on it, about 16 ns of time constant. Each channel's CMFB compares its virtual grounds with Vg all through the hold, and the start of the other channel's track kicks Vg, so the holding channel's output CM moves with it until the hold ends. The held differential value moves with that CM. In the settle runs at ff_hot the step channel's output CM at the end of each hold sat 7.5 mV below the same hold stretched, and the held value was off by about 0.016% for each mV. We take this to be the OTA's gain changing with its output CM, since the positive output is close to the top of its range at the fast corners, but that was not simulated apart.

Trials on copies of the tree, settle bench, worst hold after the step (%):

| Trial | ff_hot | ff, 1.25 V, 70 C | ss_cold | ss_hot | tt |
|---|---|---|---|---|---|
| Shared Vg, as built | 0.120 | 0.166 | 0.068 | 0.061 | 0.012 |
| Channel B on a ladder of its own | 0.037 | 0.063 | 0.080 | 0.061 | 0.015 |
| Own ladders at half the resistance | 0.029 | 0.051 | 0.094 | | |
| Shared ladder at a quarter of the resistance | 0.071 | | | | |

## Fix

bias_gen makes a Vg for each channel (vg_a and vg_b), from two equal ladders with 1.8 pF each, so a channel's CMFB sees only its own phases. The ladders keep their resistance. At half the resistance the fast corners gain a little more, but the first sample after the step at ss_cold gets worse, and that sample is already the worst at the slow corners. It carries about 0.084% of reset memory there, and with the shared Vg the steady holds sat 0.013% off in the other direction, which hid part of it. The second ladder draws 18 to 27 uA more, and power at tt reads 2.90 mW.

The settle bench after the fix, on the extracted channel, in the clean-clone CI run on commit 26114c7, and at ff, 1.25 V, 70 C by hand on commit f4a0080 (`signoff sim runs/crossed/sampler.toml settle --corner ff_hot_lv`), whose channels and Vg are the same:

| Corner | Worst hold (%) | Which hold | First hold (%) | Steady holds (%) |
|---|---|---|---|---|
| tt | 0.017 | first after the step | 0.017 | 0.003 |
| ss_cold | 0.081 | first after the step | 0.081 | 0.005 |
| ss_hot | 0.062 | first after the step | 0.062 | 0.005 |
| ff_hot | 0.037 | last, at its normal end | 0.002 | 0.037 |
| ff, 1.25 V, 70 C, low R and C | 0.063 | last, at its normal end | 0.002 | 0.063 |

The slow corners are now set by the first hold's reset memory, about 0.085% at ss_cold, which this change does not touch.
