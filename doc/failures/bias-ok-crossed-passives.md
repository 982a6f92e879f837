# bias_ok at crossed passives

bias_ok waits for a supply detector, so that the sampler starts only once the supply is close to its working range. Its threshold must lie between 1.17 and 1.245 V at every corner the specification allows: below the 1.25 V minimum supply, and above the supply at which the held value stays within 0.1% of its settled value. The locked corners pair slow transistors with high passives and fast transistors with low passives, and there the old detector sat at 1.21 to 1.23 V on the 10 us ramp.

## Cause

The old detector compared 0.57 vdda from a poly divider with the gate drop of a long lvt NMOS (xmsrn, 3/4) at a 5 uA copy of the constant-gm core current. That current follows the poly resistor, and the reference's overdrive follows the current, so the threshold moved with the resistor corner. The crossed corners (runs/crossed/corners.toml) mix the two:

| Corner | Old threshold, 10 us ramp (mV) | Old threshold, dc sweep (mV) |
|---|---|---|
| ss_cold_lowrc | never rises at 1.25 V | 1281 |
| ss_hot_lowrc | never rises at 1.25 V | 1295 |
| ff_hot_highrc | 1132 | 1119 |

At the two lowrc corners the sampler never left its wait (startup and settle failed). Two further faults sat in the same detector. The divider hung on vdda, whose drop across the header differs by up to 70 mV between corners at 1.2 V. At fs_hot_hv bias_ok pulsed at 0.77 V on the 10 us ramp (3 edges), because the comparator could not resolve its inputs yet and its second stage then read "good". The 10 us figures come from the startup bench of the crossed run (runs/crossed/README.md); the dc figures from runs/crossed/probes/supply_threshold.sp on a copy of the tree with the previous cell.

## Fix

The detector is now a bandgap comparison on vdd itself (bias_gen_core, "supply detector"):

- vdd is switched onto vdds by a small PMOS, so power-down still leaves every node at vss.
- sdiv is vdds minus a PTAT drop: half the core current, taken by a half replica of xmcn2 and xrcore, flows through 17 unit copies of xrcore. The drop is 8.5 times the core's own drop across xrcore (nr), whatever the resistor corner. Unit copies matter, because one long resistor of the same value has a different share of contact resistance and left a 30 mV temperature slope.
- sref is 0.93 of the VBE of a pnp_05v5_W0p68L0p68, fed from vdds through a resistor, so it is valid long before the core runs.
- The threshold is therefore 0.93 (VBE + 9.1 nr), which moves with neither the poly corner nor temperature beyond the spread of nr itself (about 8% between ss and ff at one temperature). 20 to 35 mV of hysteresis comes from a small extra sink on sdiv that is on while the detector reads bad.
- sref drives the diode side of the comparator and sdiv the output side, so "good" needs sdiv's device to pull sc1 down against the mirror.

The new comparator settles faster than the old one. That exposed a short "good" window after en and after the 0.1 us ramp, where vr is still rising and the switch replica reads good before vr overshoots and it reads bad for 5 to 100 ns (the old cell hid it only because its comparator settled after the replica). z, the NAND of the four detectors, now falls through a 1 uA core copy against 35 fF, so it must stay low for 15 to 85 ns before the Schmitt trigger follows. The capacitor goes to vdd, not vss, because a capacitor to vss held z low during the supply ramp and gave a pulse at 0.65 V at the cold corners.

## Results

Commands (cores 5 to 7, one run a core):

    taskset -c 5 signoff sim runs/crossed/sampler.toml startup --corner C --samples 0 -j 1 --out build/su4.C
    taskset -c 5 signoff sim runs/crossed/sampler.toml startup_slow --corner C --samples 0 -j 1 --out build/ss5.C
    taskset -c 5 signoff sim runs/crossed/probes.toml supply_threshold --corner C --samples 0 -j 1 --out build/st.C

| Corner | Before, 10 us ramp (mV) | Before, edges en/fast/slow | After, 10 us ramp (mV) | After, 1 ms ramp (mV) | After, edges en/fast/slow | bias_startup (ns) |
|---|---|---|---|---|---|---|
| tt | 1210 | 1/1/1 | 1216 | 1198 | 1/1/1 | 113 |
| ss_cold | 1228 | 1/1/1 | 1201 | 1176 * | 1/1/1 | 178 |
| ss_hot | 1219 | 1/1/1 | 1194 | 1174 * | 1/1/1 | 150 |
| ff_hot | 1217 | 1/1/1 | 1238 | 1225 | 1/1/1 | 100 |
| ss_cold_hv | 1230 | 1/1/1 | 1204 | 1176 * | 1/1/1 | 114 |
| ss_cold_lowrc | failed | failed | 1227 | 1216 | 1/1/1 | 147 |
| ss_hot_lowrc | failed | failed | 1227 | 1214 * | 1/1/1 | 112 |
| ff_hot_lv | 1216 | 1/1/1 | 1236 | 1224 * | 1/1/1 | 101 |
| ff_hot_highrc | 1132 | 1/1/1 | 1203 | 1184 * | 1/1/1 | 118 |
| ff_cold | 1208 | 1/1/1 | 1235 | 1220 * | 1/1/1 | 99 |
| ff_cold_lv | 1206 | 1/1/1 | 1233 | 1220 * | 1/1/1 | 110 |
| sf_cold_lv | 1194 | 1/1/1 | 1200 | 1186 * | 1/1/1 | 180 |
| fs_cold_lv | 1213 | 1/1/1 | 1205 | 1184 * | 1/1/1 | 135 |
| sf_hot_hv | 1219 | 1/1/1 | 1226 | 1211 * | 1/1/1 | 107 |
| fs_hot_hv | 770 | 1/1/3 | 1237 | 1223 | 1/1/1 | 99 |

"Before" is the startup table of the crossed run in runs/crossed/README.md. Every "after" figure comes from the startup and startup_slow benches on the crossed configuration with the cell of this change. startup_slow prints one edge count, for its 1 ms ramp, and that count is 1 at every corner.

The 1 ms figures marked * come from a run one change earlier, before sg became a NAND with en_i (for power-down), which changes nothing while en is high. The four unmarked ones were run again on the final cell and moved by under 0.3 mV.

The dc probe gives the rising threshold of bias_gen alone on the final cell: 1197 mV at tt, 1215 at ss_cold_lowrc (the supply comparator alone at 1207, the diode pair sets bias_ok there), 1185 at ff_hot_highrc and 1223 at fs_hot_hv. With signoff's settings the same dc sweep run downwards did not show the hysteresis, so the falling thresholds come from plain ngspice runs of that sweep: 1173 mV at tt, 1151 at ss_hot and 1191 at ff_hot. At ss_cold bias_ok rises and falls at 1175 mV, because the diode-pair detector (about 1177 mV there) sets it and has no hysteresis of its own. The 1 ms ramp still gives one edge there.

Other rows, on signoff/sampler.toml with the final cell:

| Row | Corner | Before | After |
|---|---|---|---|
| wake_up (ns, at most 1000) | ss_cold | 451 | 526 |
| wake_up (ns) | tt | 324 | 374 |
| valid_after_settling (%, at most 0.1) | tt | 0.313 | 0.267 |
| powerdown_current (uA, at most 5) | ff_hot | 3.962 | 3.988 |
| powerdown_floating (at most 0) | ff_hot | 0 | 0 |
| vr_buffer_stability (deg, at least 45) | ff_hot | 82.7 | 82.6 |
| vr_buffer_stability (deg) | ss_cold | 78.7 | 78.5 |

The "before" column comes from runs of the same benches on a copy of the tree with the previous bias_gen (wake at tt and ss_cold, powerdown at ff_hot), and for vr_loop from the crossed run in runs/crossed/README.md. wake_up grows by the delay of the glitch filter. valid_after_settling misses at tt with the previous cell as well, on the 10 us ramp, so that miss does not come from this change. An earlier state of this change, with the detector's output stage still an inverter, left four nodes of the bias_ok stack between the rails in power-down (powerdown at ff_hot). sg is now a NAND with en_i, so it sits at vdd in power-down, and zm4 has its own clamp.

Not run on the final cell: startup_slow at the eleven corners marked *, wake at any corner but tt and ss_cold, and any bench with mismatch samples.
