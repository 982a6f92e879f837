# Wake record too short for the slow ramp at the slow corners

Once bias_ok waited for the supply detector, the first clean-clone CI run of the combined wake deck could not measure the 10 us ramp at ss_cold and ss_hot ("channel a held 3 samples, 8 needed"). There bias_ok rises at about 1.23 V of a ramp that ends at 1.25 V, so valid and the settled samples came after the record's end at 11.3 us.

Fix: the record runs to 12.2 us, 1.1 us after the ramp ends, and the wake measurement's ramp window follows it. The ramp case then read 0.00009% at ss_cold (`signoff sim signoff/sampler.toml wake --corner ss_cold`), and the run at ff_hot took 8.3 minutes of CPU against 10 minutes allowed.
