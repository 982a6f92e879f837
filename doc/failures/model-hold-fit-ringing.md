# Model hold fit on a ringing hold

In the clean-clone CI run on commit 2806272, the model bench failed on one of the forty mismatch runs (ss_hot, sample 8) with "the error of the hold at 8.947e-07 s does not decay within the hold", so the sndr and sfdr rows read "not measured".

## Cause

In that sample channel A's hold overshoots its read value by about 1.2% at 13 ns and rings back with a period of about 20 ns, which looks like the CM loop's transient reaching the differential output through the sample's mismatch. The read at 37 ns is within 0.007% of the settled value. The fit took every point between 10% and 0.1% of the swing, including the ringing after the first arrival, and the line through them gave a 13.6 ns time constant, which the bench refuses as a hold that does not settle. The sampler_core change had also moved every device's mismatch draw, since the instance names changed, so this sample was new.

## Fix

model/extract.py fits only the first approach, up to the point where the hold first comes within 0.1% of the read value. A test with a 1% overshoot and a ringing tail checks that the time constant of the main approach comes back (tests/test_model.py).

That alone failed in the next clean-clone CI run (commit 49e0f5c) on three other samples (tt 4, ff_hot 5 and 7): their holds settle so fast that the transient's 1 ns step leaves only four points in the first approach. The fit now takes the first approach where it holds five points or more, and every point between 10% and 0.1% otherwise. Refitted offline from the transient.dat files of the CI runs on 2806272 and 49e0f5c (python3 with model.bench.channels_from and step_figures on each run folder, before commit), all 44 model runs of each fit. A denser time step in the settling hold would be the cleaner cure, at the cost of a rerun of every model transient.
