# valid before the end of a slow supply ramp

On the wake bench's 10 us supply ramp with en high, the first sample flagged valid was 1.54% off its settled value at ff_hot and 0.27% at tt (limit 0.1%, row valid_after_settling, clean-clone CI run on b15b84b).

## Cause

bias_ok rose as soon as the supply detector read vdd above about 1.2 V, and valid followed about 0.5 us later, while the ramp still had 0.1 to 0.25 V to go. The held value follows the supply, because the OTA's hold gain (42 to 46 dB) rises with headroom, so the first valid samples were taken on a supply that was still moving. The threshold cannot be raised to the end of the ramp, because it must stay below the 1.25 V minimum supply at every corner.

## Fix

bias_gen has a fifth detector, a supply slew detector (cells/README.md, bias_gen). A 2 pF MIM capacitor from vdd drives a diode-connected NMOS, whose copy pulls the detector's output low against a 0.1 uA source, so bias_ok stays low while vdd rises faster than about 0.05 V/us. With en rising on a steady supply the capacitor carries no current, and the wake-up from en is unchanged (374 ns at tt, 526 ns at ss_cold). Once bias_ok is high the detector is ignored, so supply ripple cannot drop it.

The first try held the detector's output high through a PMOS once bias_ok rose. The PMOS pulled the output up against the long reference PMOS, whose gate is the core's vbp, and the kick moved the bias current by 1.7% 10 ns after bias_ok, which took bias_startup after the fast ramp to 1168 ns (limit 400). The bias_ok logic now ignores the detector instead of forcing its node.

After the fix (`signoff sim signoff/sampler.toml wake --corner C`, schematic bias_gen, extracted channel, before commit):

| Corner | First valid sample off its settled value, 10 us ramp (%) | Supply 99% to valid (ns) |
|---|---|---|
| tt | 0.00024 | 1382 |
| ss_cold | 0.00047 | 283 |
| ss_hot | 0.000039 | 1782 |
| ff_hot | 0.00080 | 1081 |

The detector releases 0.4 to 1.1 us after the end of a 10 us ramp and 0.8 to 1.6 us after a 0.1 us ramp (startup bench, tok_c and tok_b against the ramp ends, all four corners), so the wake deck now runs to 13.6 us and the wake_ramp deck to 2.8 us. A ramp much slower than 10 us stays below the detector's threshold, and no bench measures the held value on one.
