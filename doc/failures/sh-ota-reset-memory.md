# Reset memory at ss_cold

The settle bench at ss_cold read error_pct = 0.117, made of 0.204% of reset memory (first sample against the fifth) and a hold that was 0.086% short, with opposite signs. ss_hot read 0.091.

## What the reset leaves

We saved the virtual grounds, outputs, C2 plates, vbp and the OTA's internal nodes in a scratch copy of the settle deck and looked at channel B's five resets after the step. The differential virtual ground at the sampling instant was -0.11 mV before the first sample and +0.11 mV before the others, and the held value takes three times that (held = Vin + 3 (vgd in hold - vgd at the end of reset) + ...), which is most of the 0.77 mV between the first and fifth held values. So the memory is the differential reset residue, about 0.03% of the previous held value.

The other suspects were ruled out on the same record:

| Suspect | What the run showed |
|---|---|
| vbp | within 1 mV of 545 mV through every reset |
| cascode biases | vbpc and vbnc move by at most 25 mV, the same way after either sign of held value |
| CM and CMFB | the virtual-ground CM jumps from 0.19 to 0.46 V when the outputs are shorted to it and slews back over the whole reset, but it is the same after a positive and after a negative held value, so it carries no memory |
| slewing | a quarter-size step in a scratch copy of the channel bench still gave 0.10% of memory against 0.14% at full scale |
| reset switches | their time constant is a few tenths of a ns |

What is left is the linear reset settling itself. The late part of the reset decays with a time constant of 1.3 to 1.6 ns, in line with the loop bench's reset crossover at ss_cold (102 MHz, so tau = 1.56 ns). A phi1 of about 12 ns is then only some 8 time constants. The 1.2 ns estimate assumed 90 uA of tail, but the constant-gm bias gives about 68 uA at ss_cold, and at the reset level the output sinks run in triode (sp near 80 mV), which lowers the reset-phase Gm further.

The hold shortfall has a separate cause. The hold CM starts near 0.15 V, overshoots to about 0.54 V and is still 6 mV above its final value at the end of a normal hold. With 45 dB of hold gain the held value moves by about 0.04 mV per mV of output CM, which is the 0.07 to 0.09% hold error.

## Fix

Both needed more bandwidth, so the OTA's bias diode xbd was narrowed from 32 to 24 um. That runs every vbp mirror in the OTA and the CMFB at 4/3 of the 20 uA reference (120 uA of tail at tt). In the scratch channel deck at ss_cold, memory went from 0.14 to 0.033% with xbd at 27 um and to 0.008% with 4/3 of the reference current fed into the diode (the bias that xbd at 24 um gives), while the hold error went from -0.073 to -0.001%.

| settle (schematic) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| error_pct before | 0.004 | 0.117 | 0.091 | |
| error_pct with xbd = 24 um | 0.002 | 0.010 | 0.014 | 0.037 |
| memory_error_pct with xbd = 24 um | 0.001 | 0.021 | 0.016 | 0.016 |
| hold_error_pct with xbd = 24 um | 0.001 | 0.011 | 0.002 | 0.020 |

The loop bench kept its margins (dm_phase_margin_deg 62.9 at ff_hot, cm_phase_margin_deg 54.3 at ss_cold). reset_gain_db fell by 2.5 to 4.0 dB, since the extra current goes through the same triode sinks, and that row was already unmet.

The cost shows in sample40. Power at tt went from 2.14 to 2.73 mW, and sndr_db fell from 74.7 to 70.9 at tt, from 68.9 to 63.7 at ss_hot and from 59.0 to 55.0 at ff_hot (73.4 at ss_cold). The ff_hot hold CM error rose from 22.9 to 29.6 mV, past the 25 mV row. powerdown at ff_hot read 4.17 uA with no floating node, since every vbp mirror still has its gate at vdd when idle.
