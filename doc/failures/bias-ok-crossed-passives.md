# bias_ok at crossed passives

bias_ok waits for a supply detector, so that the sampler starts only once the supply is close to its working range. Its threshold must lie between 1.17 and 1.245 V at every corner the specification allows: below the 1.25 V minimum supply, and above the supply at which the held value stays within 0.1% of its settled value. The locked corners pair slow transistors with high passives and fast transistors with low passives, and there the old detector sat at 1.21 to 1.23 V on the 10 us ramp.

## Cause

The old detector compared 0.57 vdda from a poly divider with the gate drop of a long lvt NMOS (xmsrn, 3/4) at a 5 uA copy of the constant-gm core current. That current follows the poly resistor, and the reference's overdrive follows the current, so the threshold moved with the resistor corner. The crossed corners (runs/crossed/corners.toml) mix the two:

| Corner | Old threshold, 10 us ramp (mV) | Old threshold, dc sweep (mV) |
|---|---|---|
| ss_cold_lowrc | never rises at 1.25 V | 1281 |
| ss_hot_lowrc | never rises at 1.25 V | 1295 |
| ff_hot_highrc | 1132 | 1119 |

At the two lowrc corners the sampler never left its wait (startup and settle failed). Two further faults sat in the same detector. The divider hung on vdda, whose drop across the header differs by up to 70 mV between corners at 1.2 V. At fs_hot_hv bias_ok pulsed at 0.77 V on the 10 us ramp (3 edges), because the comparator could not resolve its inputs yet and its second stage then read "good". The 10 us figures come from the startup bench of the crossed run (runs/crossed/README.md), and the dc figures from runs/crossed/probes/supply_threshold.sp on a copy of the tree with the previous cell.

## Fix

The detector is now a bandgap comparison on vdd itself (bias_gen_core, "supply detector"):

- vdd is switched onto vdds by a small PMOS, so power-down still leaves every node at vss.
- sdiv is vdds minus a PTAT drop: half the core current, taken by a half replica of xmcn2 and xrcore, flows through 17 unit copies of xrcore. The drop is 8.5 times the core's own drop across xrcore (nr), whatever the resistor corner. Unit copies matter, because one long resistor of the same value has a different share of contact resistance and left a 30 mV temperature slope.
- sref is 0.87 of the VBE of a pnp_05v5_W0p68L0p68, fed from vdds through a resistor, so it is valid long before the core runs.
- The threshold is therefore 0.87 (VBE + 9.8 nr), which moves with neither the poly corner nor temperature beyond the spread of nr itself (about 8% between ss and ff at one temperature). 20 to 35 mV of hysteresis comes from a small extra sink on sdiv that is on while the detector reads bad.
- sref drives the diode side of the comparator and sdiv the output side, so "good" needs sdiv's device to pull sc1 down against the mirror.

The new comparator settles faster than the old one. That exposed a short "good" window after en and after the 0.1 us ramp, where vr is still rising and the switch replica reads good before vr overshoots and it reads bad for 5 to 100 ns (the old cell hid it only because its comparator settled after the replica). z, the NAND of the four detectors, now falls through a 1 uA core copy against 35 fF, so it must stay low for 15 to 85 ns before the Schmitt trigger follows. The capacitor goes to vdd, not vss, because a capacitor to vss held z low during the supply ramp and gave a pulse at 0.65 V at the cold corners.

## Results

Commands (cores 5 to 7, one run a core):

    taskset -c 5 signoff sim runs/crossed/sampler.toml startup --corner C --samples 0 -j 1 --out build/su5.C
    taskset -c 5 signoff sim runs/crossed/sampler.toml startup_slow --corner C --samples 0 -j 1 --out build/ss6.C
    taskset -c 5 signoff sim runs/crossed/probes.toml supply_threshold --corner C --samples 0 -j 1 --out build/st6.C

| Corner | Before, 10 us ramp (mV) | Before, edges en/fast/slow | After, 10 us ramp (mV) | After, 1 ms ramp (mV) | After, edges en/fast/slow/1 ms | bias_startup (ns) |
|---|---|---|---|---|---|---|
| tt | 1210 | 1/1/1 | 1215 | 1197 | 1/1/1/1 | 113 |
| ss_cold | 1228 | 1/1/1 | 1196 | 1175 | 1/1/1/1 | 168 |
| ss_hot | 1219 | 1/1/1 | 1197 | 1178 | 1/1/1/1 | 147 |
| ff_hot | 1217 | 1/1/1 | 1242 | 1229 | 1/1/1/1 | 100 |
| ss_cold_hv | 1230 | 1/1/1 | 1200 | 1175 | 1/1/1/1 | 113 |
| ss_cold_lowrc | never | failed | 1226 | 1216 | 1/1/1/1 | 155 |
| ss_hot_lowrc | never | failed | 1234 | 1220 | 1/1/1/1 | 112 |
| ff_hot_lv | 1216 | 1/1/1 | 1241 | 1229 | 1/1/1/1 | 100 |
| ff_hot_highrc | 1132 | 1/1/1 | 1205 | 1187 | 1/1/1/1 | 122 |
| ff_cold | 1208 | 1/1/1 | 1232 | 1217 | 1/1/1/1 | 101 |
| ff_cold_lv | 1206 | 1/1/1 | 1230 | 1217 | 1/1/1/1 | 109 |
| sf_cold_lv | 1194 | 1/1/1 | 1200 | 1186 | 1/1/1/1 | 158 |
| fs_cold_lv | 1213 | 1/1/1 | 1200 | 1179 | 1/1/1/1 | 135 |
| sf_hot_hv | 1219 | 1/1/1 | 1233 | 1218 | 1/1/1/1 | 107 |
| fs_hot_hv | 770 | 1/1/3 | 1242 | 1228 | 1/1/1/1 | 98 |

"Before" is the startup table of the crossed run in runs/crossed/README.md ("never" means bias_ok did not rise at 1.25 V). Every "after" figure comes from the startup and startup_slow benches on the crossed configuration with the final cell. The threshold lies between 1196 and 1242 mV on the 10 us ramp and between 1175 and 1229 mV on the 1 ms ramp, and bias_ok has exactly one edge in every case at every corner. settle, which failed at both lowrc corners before, meets its row there now (0.0116% at ss_hot_lowrc on the final cell, 0.0130% at ss_cold_lowrc on the state before the last resistor change).

The dc probe gives the rising threshold of bias_gen alone: 1197 mV at tt, 1215 at ss_cold_lowrc (the supply comparator alone at 1205, the diode pair sets bias_ok there), 1187 at ff_hot_highrc and 1229 at fs_hot_hv. With signoff's settings the same dc sweep run downwards did not show the hysteresis, so the falling thresholds come from plain ngspice runs of that sweep with the kit's corner files: 1171 mV at tt, 1155 at ss_hot and 1195 at ff_hot. At ss_cold bias_ok rises and falls at 1175 mV, because the diode-pair detector (about 1177 mV there) sets it and has no hysteresis of its own. The 1 ms ramp still gives one edge there.

A first version of the reference divider used res_xhigh_po. Its voltage coefficient turns negative at large voltages, and the whole sampler's transient at ss_hot_lowrc then settled on a false solution with sref at several hundred volts, so settle failed there although bias_gen alone worked (probe settle_detectors, which reads the detector outputs in the settle bench). The divider is now res_high_po, whose model is linear.

Other rows, on signoff/sampler.toml:

| Row | Corner | Before | After |
|---|---|---|---|
| wake_up (ns, at most 1000) | ss_cold | 451 | 526 |
| wake_up (ns) | tt | 324 | 374 |
| valid_after_settling (%, at most 0.1) | tt | 0.313 | 0.267 |
| powerdown_current (uA, at most 5) | ff_hot | 3.962 | 3.988 |
| powerdown_floating (at most 0) | ff_hot | 0 | 0 |
| vr_buffer_stability (deg, at least 45) | ff_hot | 82.7 | 82.6 |
| vr_buffer_stability (deg) | ss_cold | 78.7 | 78.5 |

The "before" column comes from runs of the same benches on a copy of the tree with the previous bias_gen (wake at tt and ss_cold, powerdown at ff_hot), and for vr_loop from the crossed run in runs/crossed/README.md. wake, powerdown and vr_loop ran on the final cell. wake_up grows by the delay of the glitch filter. valid_after_settling misses at tt with the previous cell as well, on the 10 us ramp, so that miss does not come from this change. settle at ss_cold and ss_hot meets its row (0.068% at ss_cold on the final cell, 0.061% at ss_hot on the state before the last resistor change), against 0.0085% and 0.0156% in the crossed run. We have not traced that difference yet. An earlier state of this change, with the detector's output stage still an inverter, left four nodes of the bias_ok stack between the rails in power-down (powerdown at ff_hot). sg is now a NAND with en_i, so it sits at vdd in power-down, and zm4 has its own clamp.

Not run on the final cell: settle at ss_hot and ss_cold_lowrc, wake at any corner but tt and ss_cold, and any bench with mismatch samples.
