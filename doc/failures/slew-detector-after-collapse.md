# Slew detector blind after a supply collapse

Once the supply level's threshold had moved about 80 mV lower (bias-ok-level-mismatch.md), the wake bench's 10 us ramp failed at tt. The supply collapses to 0 at 1.0 us and ramps back from 1.1 to 11.1 us with en following it. bias_ok rose at 1.145 V, 1.5 us before the ramp ended, and the first valid sample was 0.74% off its settled value (row valid_after_settling, limit 0.1%, clean-clone CI run on commit f4a0080). The supply slew detector should have held bias_ok low until the ramp had ended.

## Cause

The detector's 2 pF capacitor runs from vdd to rd, where a diode-connected NMOS takes its current. While the supply is up the capacitor holds vdd less rd, about 1 V. When the supply collapses, rd is pulled below vss until the junctions on rd clamp it near -0.5 V, so the capacitor keeps about 0.5 V. On the next ramp rd then follows vdd 0.5 V below it, and the diode carries no current until rd has climbed to its threshold, at a supply near 1.2 V at tt (probe runs/crossed/probes/ramp_detectors.sp, which puts bias_gen alone on the wake bench's supply). Until then the detector reads good. The previous level threshold, 1.215 V at tt on this ramp, had hidden the blind window by about 5 mV. A ramp from a supply that was already at 0 starts with an empty capacitor and never showed it.

Holding rd at vss while the current detector reads the core as off did not help. It empties the capacitor, but rd then starts the rest of the ramp at vss, and the diode still needs about 0.5 V of supply rise to reach its threshold, which took it past the end of the ramp.

## Fix

An lvt NMOS (xmrc, 10/0.5) with its gate and drain on vss and its source on rd clamps rd near vss during the collapse and empties the capacitor within it, and the diode and its copy are lvt devices of 4/1 instead of 1/1 standard devices, so that they conduct from a lower rd. With the probe's collapse and ramp, the detector reads bad from a supply of 0.09 to 0.65 V at every corner it ran (tt, ss_cold, ss_cold_hv, ff_hot, ff_cold, ff_cold_lv, fs_cold_lv, fs_hot_hv), against 0.97 to 1.12 V with the lvt diodes alone and about 1.2 V before. It releases 0.3 to 1.0 us after the ramp ends, as before.

After the change the startup bench reads 300 ns of bias start-up after en at ss_cold (limit 400), against 165 ns before. The bias itself is no slower. The sink current alternates by about 0.7% from one 2 ns time step to the next for about 0.3 us, which is the trapezoidal integration ringing on that current, and the same run with gear integration reads 160 ns on both cells.
