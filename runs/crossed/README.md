# Crossed corners

The four locked corners stack the slow factors together and the fast factors together: ss_cold and ss_hot put slow transistors on the 1.25 V supply with high passives, and ff_hot puts fast transistors on 1.45 V at 70 C with low passives. The specification allows any mix of 1.25 to 1.45 V, 0 to 70 C, tt, ss or ff transistors and high or low passives, and the kit also has the skewed sf and fs corners. Some blocks are worst where those factors pull against each other, for example a constant-gm bias whose current follows the resistor corner, or an output stage whose headroom depends on the supply more than on the transistor speed. We run each block's shortest bench once at the crossings below, outside CI, to see where a block stops working or misses a row. The locked corners are not changed, and they are run again alongside so that every comparison comes from the same run.

| Corner | Process | vdd (V) | Temperature (C) | res, cap |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.45 | 0 | high |
| ss_cold_lowrc | ss | 1.25 | 0 | low |
| ss_hot_lowrc | ss | 1.25 | 70 | low |
| ff_hot_lv | ff | 1.25 | 70 | low |
| ff_hot_highrc | ff | 1.45 | 70 | high |
| ff_cold | ff | 1.45 | 0 | low |
| ff_cold_lv | ff | 1.25 | 0 | low |
| sf_cold_lv | sf | 1.25 | 0 | high |
| fs_cold_lv | fs | 1.25 | 0 | high |
| sf_hot_hv | sf | 1.45 | 70 | low |
| fs_hot_hv | fs | 1.45 | 70 | low |

## Benches

| Block | Bench | Rows | Also judged here |
|---|---|---|---|
| sh_ota, sh_cmfb | loop | ota_stability, cmfb_stability, hold_gain, reset_gain | |
| bias_gen | startup | bias_startup | bias_ok rises exactly once after en and on each ramp |
| bias_gen | startup_slow | bias_ok_single_edge | bias_ok rises below the 1.25 V minimum supply on the 1 ms ramp (bias_ok_vdd_mv at most 1250) |
| bias_gen | vr_loop | vr_buffer_stability | |
| phase_gen | phases | none | non-overlaps and the phi1e lead at least 0, track and reset (phi1e and phi1 high) at least 12.0 ns as cells/README.md gives for the locked corners, no idle edges |
| drawn channel | channel, extracted | channel_settling | |
| whole circuit | settle | settling | |

At tt, loop took 53 s, startup 30 s, vr_loop 25 s, phases 176 s, channel 64 s and settle 203 s (`taskset -c 5 signoff sim signoff/sampler.toml BENCH --corner tt --samples 0`, and signoff/channel.toml for channel). Every block except bias_gen has one bench that holds its rows. For bias_gen, startup_slow (row bias_ok_single_edge) was left out because startup already counts the bias_ok edges on the 10 us ramp.

## Running

```
taskset -c 5,6,7 make crossed
```

sampler.toml and channel.toml here include the sign-off configurations and add corners.toml. They are kept out of signoff/ because CI runs every configuration there. runs/crossed/crossed.py runs one `signoff sim CONFIG BENCH --corner C --samples 0 -j 1 --out build/crossed/BENCH.C` for each bench and corner, three at a time, each pinned to one core of CROSSED_CORES (5,6,7 by default). It then reads the figures that each run printed and signoff's verdict on each row, and writes build/crossed/table.md. `python3 runs/crossed/crossed.py table` rewrites the table from the last runs, and `--bench` and `--corner` narrow a rerun.

Every run needs its own `--out`. Without it, all corners of a bench share build/signoff/sampler.sim.BENCH, which each run empties first, and signoff refuses a second run on a folder in use (`SIGNOFF ERROR: another run is using build/signoff/sampler.sim.vr_loop; give another --out`, seen with two vr_loop corners started together). The crossed configuration is also named sampler after its file, so without `--out` its runs would land in the sign-off configuration's folders.

A missed row is marked in the table. A run that exits with anything but 0 or 1, prints no figures, or has a row that signoff could not measure is listed as failed, and the target then fails. At the time of writing it fails on four runs, which are described below.

## Results

All figures below come from one run of `taskset -c 5,6,7 make crossed` on 2026-12-20, 10:45 to 11:26 UTC, on commit 2a6fc98 with the files of this folder added. It made 90 runs (six benches at the four locked and eleven crossed corners) in 121.3 CPU minutes, of which 88.0 were at the crossed corners, and 40.6 minutes of wall time on three cores. The CPU time of a run is that of `signoff sim` with all its children. The table was written again afterwards by `crossed.py table` from the same run folders, after a change to crossed.py that words the failure messages better and saves the run record after every run rather than at the end. Every bench simulates the schematics with the kit logic cells from their extracted layouts, except channel, which simulates the extracted channel. "worst locked" is the worst of tt, ss_cold, ss_hot and ff_hot against the row or check. Figures are in the unit of the column name, and CPU time is in seconds.

### loop (sh_ota, sh_cmfb)

| Corner | dm_phase_margin_deg (ota_stability, at least 60) | cm_phase_margin_deg (cmfb_stability, at least 45) | hold_gain_db (hold_gain, at least 60) | reset_gain_db (reset_gain, at least 40) | ota_current_ua | CPU |
|---|---|---|---|---|---|---|
| tt | 71.94 met | 59.85 met | 45.19 missed | 31.94 missed | 913.2 | 44 |
| ss_cold | 76.25 met | 54.43 met | 45.6 missed | 32.52 missed | 692.7 | 31 |
| ss_hot | 76.54 met | 73.13 met | 42.99 missed | 25.57 missed | 861.7 | 38 |
| ff_hot | 62.95 met | 70.62 met | 41.64 missed | 30.8 missed | 1304 | 40 |
| worst locked | 62.95 | 54.43 | 41.64 | 25.57 | | |
| ss_cold_hv | 73.37 met | 45.65 met | 47.81 missed | 39.86 missed | 738.8 | 26 |
| ss_cold_lowrc | 71.55 met | 61.78 met | 45.29 missed | 28.54 missed | 954.7 | 23 |
| ss_hot_lowrc | 72.01 met | 71.1 met | 41.05 missed | 22.88 missed | 1186 | 19 |
| ff_hot_lv | 67.07 met | 84.77 met | 38.43 missed | 25.6 missed | 1238 | 34 |
| ff_hot_highrc | 69.11 met | 65.47 met | 42.43 missed | 35.85 missed | 924 | 35 |
| ff_cold | 66.73 met | 53.56 met | 45.93 missed | 37.66 missed | 1027 | 39 |
| ff_cold_lv | 69.75 met | 63.67 met | 43.15 missed | 30.74 missed | 973.7 | 29 |
| sf_cold_lv | 75.56 met | 54.57 met | 45.55 missed | 35.53 missed | 637.6 | 23 |
| fs_cold_lv | 74.84 met | 60.43 met | 43.07 missed | 32.2 missed | 750.7 | 38 |
| sf_hot_hv | 68.72 met | 65.93 met | 45.56 missed | 29.11 missed | 1210 | 35 |
| fs_hot_hv | 61.63 met | 74.46 met | 40.53 missed | 29.55 missed | 1413 | 33 |

### startup (bias_gen)

| Corner | time_ns (bias_startup, at most 400) | bias_ok_vdd_mv (at most 1250) | bias_ok_edges_en (1) | bias_ok_edges_fast (1) | bias_ok_edges_slow (1) | ib_ua | vr_mv | vg_mv | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 113.6 met | 1210 met | 1 met | 1 met | 1 met | 19.65 | 329.1 | 248.1 | 24 |
| ss_cold | 153.5 met | 1228 met | 1 met | 1 met | 1 met | 15.3 | 326.3 | 226 | 25 |
| ss_hot | 139.6 met | 1219 met | 1 met | 1 met | 1 met | 18.63 | 317.6 | 227 | 28 |
| ff_hot | 100.4 met | 1217 met | 1 met | 1 met | 1 met | 26.62 | 333.8 | 267.7 | 26 |
| worst locked | 153.5 | 1228 | 1 | 1 | 1 | | | | |
| ss_cold_hv | 125.6 met | 1230 met | 1 met | 1 met | 1 met | 15.82 | 347.3 | 267 | 25 |
| ss_cold_lowrc | failed | failed | failed | failed | failed | failed | failed | failed | 25 |
| ss_hot_lowrc | failed | failed | failed | failed | failed | failed | failed | failed | 27 |
| ff_hot_lv | 106.1 met | 1216 met | 1 met | 1 met | 1 met | 25.89 | 315.3 | 227.8 | 30 |
| ff_hot_highrc | 118.9 met | 1132 met | 1 met | 1 met | 1 met | 18.66 | 325 | 267.1 | 29 |
| ff_cold | 103.4 met | 1208 met | 1 met | 1 met | 1 met | 22.04 | 338.8 | 268.2 | 28 |
| ff_cold_lv | 109.9 met | 1206 met | 1 met | 1 met | 1 met | 21.47 | 318.6 | 227.7 | 28 |
| sf_cold_lv | 179.4 met | 1194 met | 1 met | 1 met | 1 met | 14.79 | 307.5 | 225.7 | 27 |
| fs_cold_lv | 138 met | 1213 met | 1 met | 1 met | 1 met | 15.49 | 331.3 | 228.8 | 27 |
| sf_hot_hv | 111.1 met | 1219 met | 1 met | 1 met | 1 met | 26.65 | 325.6 | 267 | 27 |
| fs_hot_hv | 103.5 met | 769.5 met | 1 met | 1 met | 3 missed | 27.46 | 352 | 268 | 28 |

### vr_loop (bias_gen)

| Corner | phase_margin_deg (vr_buffer_stability, at least 45) | gain_margin_db | unity_gain_mhz_both | CPU |
|---|---|---|---|---|
| tt | 78.83 met | 55.23 | 3.467 | 24 |
| ss_cold | 78.68 met | 55.63 | 2.917 | 12 |
| ss_hot | 78.78 met | 56.44 | 2.708 | 18 |
| ff_hot | 82.73 met | 57.74 | 3.062 | 19 |
| worst locked | 78.68 | | | |
| ss_cold_hv | 78.18 met | 55.4 | 3.168 | 15 |
| ss_cold_lowrc | 78.11 met | 53.62 | 4.237 | 8 |
| ss_hot_lowrc | 78.21 met | 54.41 | 3.969 | 13 |
| ff_hot_lv | 83.64 met | 58.57 | 2.803 | 17 |
| ff_hot_highrc | 83.27 met | 59.62 | 1.989 | 20 |
| ff_cold | 79.36 met | 54.17 | 4.301 | 10 |
| ff_cold_lv | 79.82 met | 54.58 | 4.056 | 17 |
| sf_cold_lv | 78.58 met | 55.54 | 2.894 | 11 |
| fs_cold_lv | 83.54 met | 59.58 | 2.011 | 25 |
| sf_hot_hv | 76.1 met | 53.27 | 4.778 | 14 |
| fs_hot_hv | 86.4 met | 63.08 | 2.123 | 17 |

### phases (phase_gen)

| Corner | nonoverlap_rise_ps (at least 0) | nonoverlap_early_ps (at least 0) | nonoverlap_fall_ps (at least 0) | phi1e_lead_ps (at least 0) | sample_delay_ps | track_ns (at least 12) | reset_ns (at least 12) | idle_edges (0) | idle_internal_edges (0) | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 592.4 met | 427 met | 586.4 met | 357.4 met | 778.2 | 12.26 met | 12.45 met | 0 met | 0 met | 119 |
| ss_cold | 1249 met | 860.5 met | 1665 met | 594 met | 1726 | 12.14 met | 12.35 met | 0 met | 0 met | 143 |
| ss_hot | 1003 met | 734.3 met | 953.3 met | 583.2 met | 1285 | 12.09 met | 12.41 met | 0 met | 0 met | 138 |
| ff_hot | 367.1 met | 259.1 met | 328.5 met | 251.6 met | 493.8 | 12.36 met | 12.5 met | 0 met | 0 met | 145 |
| worst locked | 367.1 | 259.1 | 328.5 | 251.6 | | 12.09 | 12.35 | 0 | 0 | |
| ss_cold_hv | 646.4 met | 458.5 met | 713.5 met | 355.1 met | 863.1 | 12.26 met | 12.43 met | 0 met | 0 met | 148 |
| ss_cold_lowrc | 1249 met | 860.5 met | 1665 met | 594 met | 1726 | 12.14 met | 12.35 met | 0 met | 0 met | 138 |
| ss_hot_lowrc | 1003 met | 734.3 met | 953.3 met | 583.2 met | 1285 | 12.09 met | 12.41 met | 0 met | 0 met | 128 |
| ff_hot_lv | 538.6 met | 391.3 met | 462.9 met | 366 met | 705.8 | 12.28 met | 12.5 met | 0 met | 0 met | 127 |
| ff_hot_highrc | 367.1 met | 259.1 met | 328.5 met | 251.6 met | 493.8 | 12.36 met | 12.5 met | 0 met | 0 met | 144 |
| ff_cold | 372.1 met | 261.1 met | 395.8 met | 233.2 met | 513.6 | 12.37 met | 12.49 met | 0 met | 0 met | 161 |
| ff_cold_lv | 591.1 met | 422.1 met | 647.2 met | 358.4 met | 807.3 | 12.29 met | 12.48 met | 0 met | 0 met | 159 |
| sf_cold_lv | 1047 met | 666.8 met | 1703 met | 468.6 met | 1481 | 12.29 met | 12.38 met | 0 met | 0 met | 144 |
| fs_cold_lv | 813.1 met | 622.2 met | 554.2 met | 567.2 met | 1042 | 12.12 met | 12.5 met | 0 met | 0 met | 151 |
| sf_hot_hv | 483.2 met | 338.1 met | 525 met | 272.4 met | 623.1 | 12.32 met | 12.44 met | 0 met | 0 met | 162 |
| fs_hot_hv | 463.7 met | 343.6 met | 252 met | 368.7 met | 600.2 | 12.27 met | 12.52 met | 0 met | 0 met | 162 |

phase_gen contains no resistor or capacitor devices (kit cells with their extracted wiring capacitance), so ss_cold_lowrc, ss_hot_lowrc and ff_hot_highrc repeat the figures of ss_cold, ss_hot and ff_hot exactly.

### channel (drawn channel, extracted)

| Corner | settling_error_pct (channel_settling, -0.1 to 0.1) | hold_cm_v | channel_current_ua | CPU |
|---|---|---|---|---|
| tt | -0.01614 met | 0.5716 | 966.9 | 71 |
| ss_cold | 0.01191 met | 0.5293 | 910.5 | 55 |
| ss_hot | 0.007217 met | 0.5281 | 947.9 | 62 |
| ff_hot | 0.06137 met | 0.7323 | 1052 | 51 |
| worst locked | 0.06137 | | | |
| ss_cold_hv | -0.007717 met | 0.6425 | 944.3 | 52 |
| ss_cold_lowrc | -0.003586 met | 0.5177 | 910.6 | 50 |
| ss_hot_lowrc | -0.01995 met | 0.5173 | 948.4 | 52 |
| ff_hot_lv | 0.1394 missed | 0.6074 | 1021 | 53 |
| ff_hot_highrc | 0.07083 met | 0.7374 | 1052 | 56 |
| ff_cold | -0.02408 met | 0.6285 | 989.9 | 54 |
| ff_cold_lv | -0.01523 met | 0.5141 | 959.6 | 51 |
| sf_cold_lv | -0.01355 met | 0.5189 | 877.4 | 65 |
| fs_cold_lv | 0.009358 met | 0.5465 | 1002 | 55 |
| sf_hot_hv | -0.02049 met | 0.6128 | 951.4 | 52 |
| fs_hot_hv | 0.2326 missed | 0.8089 | 1100 | 63 |

### settle (whole circuit)

| Corner | error_pct (settling, at most 0.1) | hold_error_pct | memory_error_pct | CPU |
|---|---|---|---|---|
| tt | 0.001924 met | 0.0009957 | 0.0009278 | 210 |
| ss_cold | 0.00851 met | 0.01277 | 0.02128 | 216 |
| ss_hot | 0.01562 met | 0.002771 | 0.01839 | 215 |
| ff_hot | 0.03785 met | 0.02019 | 0.01766 | 242 |
| worst locked | 0.03785 | | | |
| ss_cold_hv | 0.004765 met | 0.004964 | 0.0001984 | 291 |
| ss_cold_lowrc | failed | failed | failed | 122 |
| ss_hot_lowrc | failed | failed | failed | 131 |
| ff_hot_lv | 0.05676 met | 0.03471 | 0.02206 | 214 |
| ff_hot_highrc | 0.02187 met | 0.01746 | 0.004409 | 246 |
| ff_cold | 0.002649 met | 0.0003987 | 0.002251 | 240 |
| ff_cold_lv | 0.003896 met | 0.0007222 | 0.003174 | 202 |
| sf_cold_lv | 0.0009268 met | 0.01422 | 0.01329 | 220 |
| fs_cold_lv | 0.0107 met | 0.006528 | 0.01722 | 192 |
| sf_hot_hv | 0.007343 met | 0.002729 | 0.004613 | 209 |
| fs_hot_hv | 0.04504 met | 0.02605 | 0.01898 | 183 |

## Where a block stops working or misses

The causes below come from the probe decks in probes/, which are copies of the benches with more nodes read out. probes.toml holds bias_sweep, startup_edges and hold_headroom on the crossed configuration, and channel_probes.toml holds channel_tail on the extracted channel. They were run by hand after the table on 2026-12-20, 14 runs in 9.5 CPU minutes, each pinned to one of cores 5 to 7, for example `taskset -c 5 signoff sim runs/crossed/probes.toml bias_sweep --corner ss_cold_lowrc --samples 0 -j 1 --out build/crossed/probes/bias_sweep.ss_cold_lowrc`. hold_headroom takes the output CM and swing as parameters and needs `--schematic` for the device figures (`--at ocm=0.809 --at swing=0.193` at fs_hot_hv).

### bias_ok never rises at ss with low passives (startup and settle at ss_cold_lowrc and ss_hot_lowrc)

startup fails at both corners because bias_ok never rises, neither after en nor on either ramp, so the measures tok_a, tok_b and tok_c find nothing and signoff leaves bias_startup unmeasured. The bias current itself starts. settle fails for the same reason: the controller never sees bias_ok, run stays low, phi1e_a sits at vdd through the whole 1.2 us and valid never rises, so sampler.post stops with "valid is low at the step". The whole sampler therefore never leaves its wait at these two corners.

The supply detector holds bias_ok low. A dc sweep of bias_gen alone with en high (probe bias_sweep) gives the supply at which each of the four conditions of bias_ok comes true:

| Corner | Current detector (V) | Headroom detector (V) | Switch replica (V) | Supply comparator (V) |
|---|---|---|---|---|
| ss_cold | 1.060 | 1.177 | 1.129 | 1.213 |
| ss_hot | 0.897 | 1.037 | 1.066 | 1.205 |
| ss_cold_lowrc | 1.084 | 1.219 | 1.165 | 1.281 |
| ss_hot_lowrc | 0.925 | 1.077 | 1.119 | 1.295 |
| ff_hot_highrc | 0.756 | 0.855 | 0.982 | 1.119 |

At 1.25 V and ss_cold_lowrc the divider gives sdiv = 0.711 V against sref = 0.730 V. sref is the gate drop of a long lvt NMOS carrying a copy of the constant-gm core current, and that current goes up as the poly resistor goes down (the loop bench's OTA current is 955 uA at ss_cold_lowrc against 693 uA at ss_cold). The locked corners only pair ss with high passives, where the current is lowest, so the threshold never came near the supply there. The same mechanism moves it the other way at ff_hot_highrc, where bias_ok rose at 1.132 V on the 10 us ramp (1.119 V in the dc sweep), below the 1.20 to 1.23 V that the design counts on to keep the held value still once valid rises (RV3 in doc/design_review.rst).

### bias_ok pulses at 0.77 V on the slow ramp at fs_hot_hv (startup)

On the 10 us ramp bias_ok has three edges: it rises at 0.769 V, falls at 0.791 V about 150 ns later, and rises for good at 1.305 V. bias_ok_vdd_mv reads 769.5 because the deck takes the first rise. bias_startup is met (103.5 ns). The probe startup_edges reads the detector outputs of that case at the first rise: the current detector (xn 0.71 V), the headroom detector (h 0.76 V), the switch replica (hsn 0.71 V) and the supply comparator (sg 0.72 V) all read high at a 0.77 V supply, although sdiv (0.35 V) is still well below sref (0.52 V). The comparator cannot resolve its inputs at that supply, yet its output reads "supply good" while the other three detectors already read true. bias_ok falls again when hsn drops. The dc sweep at fs_hot_hv found no crossing for the headroom detector at all, because it already reads true at 0.5 V, and that probe run failed on the missing measure. wake_ramp and startup_slow were not run at this corner, so we do not know yet whether the controller acts on the pulse.

### The drawn channel's held value is still moving at the end of the first hold (channel at ff_hot_lv and fs_hot_hv)

channel_settling reads 0.139% at ff_hot_lv and 0.233% at fs_hot_hv against 0.1%, where the worst locked corner gives 0.061% (ff_hot). The probe channel_tail is the same deck with the held value read at more instants. At fs_hot_hv the difference output reads 385.30 mV at the end of the first hold (169.4 ns), and in the long hold 385.09 mV at 360 ns, 384.51 mV at 400 ns and 384.44 mV from 450 ns on. Meanwhile the output CM creeps up from 0.809 to 0.814 V. The first held value is still on a slow tail that follows the CM, and the settled value is reached about 100 ns into the hold. ff_hot_lv shows the same tail (386.24 mV at 169.4 ns, 385.69 mV at 599 ns). The tail is 0.86 mV at fs_hot_hv, 0.55 mV at ff_hot_lv and 0.26 mV at ff_hot.

The probe hold_headroom is the loop bench's hold probe with the outputs forced to the channel's own hold CM and to a 0.19 V swing a side. It puts the output PMOS cascode on the high output (xqp in sh_ota) out of saturation at ff_hot, ff_hot_lv and fs_hot_hv, and furthest where the row misses:

| Corner | Output CM (V) | xqp VDS minus VDSAT (V) | Hold gain (dB) | channel_settling (%) |
|---|---|---|---|---|
| tt | 0.572 | +0.149 | 45.8 | -0.016 |
| ff_hot | 0.732 | -0.086 | 41.6 | 0.061 |
| ff_hot_lv | 0.607 | -0.128 | 38.5 | 0.139 |
| fs_hot_hv | 0.809 | -0.200 | 39.9 | 0.233 |

At fs_hot_hv the slow PMOS need the most VDSAT while the hold CM sits 84 mV above vdd/2. At ff_hot_lv the 1.25 V supply leaves only about 0.45 V for the two output PMOS at the high output. In triode, xqp's output conductance changes with the output level, so the held value follows the slow CM settling. VDSAT is BSIM4's own estimate, so the sign of a margin near zero is not exact, but the trend with the row matches at all four corners.

The whole circuit's settle meets the row at both corners (0.057% at ff_hot_lv and 0.045% at fs_hot_hv, against 0.038% at ff_hot). It simulates the channel schematic, not the extracted channel, and takes its settled value from a later sample of the same channel.

### Rows already missed at the locked corners (loop)

hold_gain and reset_gain miss at every corner, as at the locked corners (signoff/pending). The crossings extend the range. Hold gain is 38.4 dB at ff_hot_lv against 41.6 dB at ff_hot, the worst locked corner, and 47.8 dB at ss_cold_hv at best. Reset gain is 22.9 dB at ss_hot_lowrc against 25.6 dB at ss_hot, and 39.9 dB at ss_cold_hv at best. hold_common_mode has no crossed figure, because its bench (sample40) was not run. The channel bench's hold_cm_v above is the drawn channel alone and is not that row's figure.

The stability rows hold at every crossing. The least margins are cmfb_stability at ss_cold_hv (45.65 deg against 45, locked worst 54.4 deg) and ota_stability at fs_hot_hv (61.6 deg against 60, locked worst 63.0 deg).

## After the mend of the supply detector

The two bias_ok faults above were mended in bias_gen (doc/failures/bias-ok-crossed-passives.md): the detector now compares vdd, less a PTAT drop, with a fraction of a pnp's VBE, and the reference drives the comparator's diode side so that a comparator without current cannot read "good". startup and startup_slow were run again on the mended cell at all fifteen corners by hand (`taskset -c 5 signoff sim runs/crossed/sampler.toml startup --corner CORNER --samples 0 --out build/su5.CORNER`, and the same with startup_slow), on 2026-12-20. The table's other benches were not run again at the crossed corners.

| Corner | bias_ok supply, 10 us ramp (mV) | bias_ok supply, 1 ms ramp (mV) | bias_ok edges (en, 0.1 us, 10 us, 1 ms) | bias_startup (ns) |
|---|---|---|---|---|
| tt | 1215 | 1197 | 1, 1, 1, 1 | 113 |
| ss_cold | 1196 | 1175 | 1, 1, 1, 1 | 168 |
| ss_hot | 1197 | 1178 | 1, 1, 1, 1 | 147 |
| ff_hot | 1242 | 1229 | 1, 1, 1, 1 | 100 |
| ss_cold_hv | 1200 | 1175 | 1, 1, 1, 1 | 113 |
| ss_cold_lowrc | 1227 | 1216 | 1, 1, 1, 1 | 155 |
| ss_hot_lowrc | 1234 | 1220 | 1, 1, 1, 1 | 112 |
| ff_hot_lv | 1241 | 1229 | 1, 1, 1, 1 | 100 |
| ff_hot_highrc | 1205 | 1187 | 1, 1, 1, 1 | 122 |
| ff_cold | 1232 | 1217 | 1, 1, 1, 1 | 101 |
| ff_cold_lv | 1230 | 1217 | 1, 1, 1, 1 | 109 |
| sf_cold_lv | 1200 | 1186 | 1, 1, 1, 1 | 158 |
| fs_cold_lv | 1200 | 1179 | 1, 1, 1, 1 | 135 |
| sf_hot_hv | 1233 | 1218 | 1, 1, 1, 1 | 107 |
| fs_hot_hv | 1242 | 1228 | 1, 1, 1, 1 | 98 |

The threshold now lies between 1.175 and 1.242 V at every corner, with 3 mV to spare against the 1.245 V aimed at on the 10 us ramp at ff_hot and fs_hot_hv. The whole-circuit settle, run by hand on the mended cell, now meets its row at ss_hot_lowrc (0.0116%). The drawn channel's misses at ff_hot_lv and fs_hot_hv are not mended and stand in signoff/pending as crossed_channel_settling.

## After the supply slew detector

bias_gen later gained a fifth detector, which holds bias_ok low while the supply rises faster than about 0.05 V/us (doc/failures/valid-before-supply-ramp-ends.md). On the 10 us ramp bias_ok now rises after the ramp ends, so the level threshold shows only on the 1 ms ramp, and startup_slow joined the benches above with the 1250 mV check that startup used to carry. `python3 runs/crossed/crossed.py run --bench startup` and `--bench startup_slow` ran both benches at all fifteen corners on cores 5 to 7 on 2026-12-20, on the tree of commit 6a47819, 30 runs in 8.9 CPU minutes.

| Corner | bias_startup (ns) | bias_ok after the 0.1 us ramp ends (ns) | bias_ok after the 10 us ramp ends (ns) | bias_ok supply, 1 ms ramp (mV) | bias_ok edges (en, 0.1 us, 10 us, 1 ms) |
|---|---|---|---|---|---|
| tt | 117 | 1145 | 679 | 1197 | 1, 1, 1, 1 |
| ss_cold | 185 | 1622 | 1136 | 1175 | 1, 1, 1, 1 |
| ss_hot | 143 | 1634 | 1084 | 1178 | 1, 1, 1, 1 |
| ff_hot | 101 | 833 | 377 | 1229 | 1, 1, 1, 1 |
| ss_cold_hv | 120 | 1618 | 1180 | 1175 | 1, 1, 1, 1 |
| ss_cold_lowrc | 150 | 993 | 531 | 1216 | 1, 1, 1, 1 |
| ss_hot_lowrc | 110 | 993 | 468 | 1220 | 1, 1, 1, 1 |
| ff_hot_lv | 102 | 812 | 302 | 1229 | 1, 1, 1, 1 |
| ff_hot_highrc | 121 | 1379 | 897 | 1187 | 1, 1, 1, 1 |
| ff_cold | 104 | 808 | 405 | 1217 | 1, 1, 1, 1 |
| ff_cold_lv | 113 | 794 | 343 | 1217 | 1, 1, 1, 1 |
| sf_cold_lv | 174 | 1495 | 1015 | 1186 | 1, 1, 1, 1 |
| fs_cold_lv | 137 | 1418 | 939 | 1179 | 1, 1, 1, 1 |
| sf_hot_hv | 108 | 906 | 442 | 1218 | 1, 1, 1, 1 |
| fs_hot_hv | 100 | 899 | 435 | 1228 | 1, 1, 1, 1 |

The ramp ends are 0.3 us and 10.2 us into the startup bench. bias_startup still meets its row everywhere, every ramp gives one bias_ok edge, and the 1 ms thresholds are those of the table above. The longest wait, 1.18 us after a 10 us ramp at ss_cold_hv, still leaves valid inside the wake bench's record, which runs 2.5 us past the ramp. wake itself was not run at the crossed corners.

## The drawn channel after its capacitor array was redrawn

The misses of channel_settling at ff_hot_lv and fs_hot_hv above were found on the drawn channel of commit 2a6fc98. The channel was redrawn after that run, with C1, C2 and C3 as a common-centroid array of MIM units and the ib pin pulled up in power-down (layout/README.md). `python3 runs/crossed/crossed.py run --bench channel` ran the channel bench on the redrawn channel at all fifteen corners on 2026-12-20 (cores 5 to 7, the tree of commit a76af8e, 15 runs in 14.2 CPU minutes).

| Corner | settling_error_pct (at most 0.1 either way) | hold_cm_v | channel_current_ua |
|---|---|---|---|
| tt | 0.0222 | 0.583 | 967 |
| ss_cold | 0.0481 | 0.545 | 911 |
| ss_hot | 0.0190 | 0.538 | 948 |
| ff_hot | -0.0499 | 0.749 | 1052 |
| ss_cold_hv | 0.0911 | 0.665 | 943 |
| ss_cold_lowrc | 0.0799 | 0.536 | 911 |
| ss_hot_lowrc | 0.0177 | 0.529 | 948 |
| ff_hot_lv | -0.0828 | 0.622 | 1021 |
| ff_hot_highrc | -0.0386 | 0.750 | 1052 |
| ff_cold | 0.0609 | 0.644 | 990 |
| ff_cold_lv | 0.0294 | 0.528 | 960 |
| sf_cold_lv | 0.0389 | 0.533 | 878 |
| fs_cold_lv | -0.0100 | 0.558 | 1002 |
| sf_hot_hv | 0.0561 | 0.626 | 950 |
| fs_hot_hv | -0.0659 | 0.825 | 1099 |

The row is met at every corner, so it has left the pending list. The margin is smallest at ss_cold_hv (0.091%) and ff_hot_lv (-0.083%). The merged-finger netlist that the whole circuit simulates reads -0.080% at ff_hot_lv (`signoff sim runs/crossed/sampler.toml channel`), close to the unmerged extraction's -0.083%. The three design attempts recorded against the old miss (runs/attempts/crossed_channel_settling-1.md to -3.md) were made on the schematic, which met the row at both corners before and after, and none was adopted. The xqp headroom that they address is still the cause of the low hold gain (hold_gain).

## The supply level over mismatch

supply_level (benches/supply_level.sp) ramps the supply to 1.25 V over 1 ms with en high, holds it for 20 us, then rises on to 1.45 V and falls to 1.0 V at the same slope. It was run on commit f4a0080 over 20 mismatch samples at 0 and 70 C at the corners below (`signoff sim runs/crossed/sampler.toml supply_level --corner C --at vdd=1.25 --samples 20`, four runs at a time on cores 4 to 7, 2026-12-21). The rows' own temperatures replace the corner's, so ss_hot, ss_hot_lowrc, ff_hot_lv, ff_cold and ff_cold_lv repeat rows of the table and were left out. "Never rose" counts the samples in which bias_ok was still low at the end of the flat top, and "Extra edges" those in which bias_ok had more than one rise and one fall.

| Corner | Temperature (C) | Never rose | Level, mean (mV) | Sigma (mV) | Mean plus three sigma (mV) | Least to greatest (mV) | Falling level, mean (mV) | Extra edges |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 of 20 | 1131 | 19.8 | 1190 | 1097 to 1159 | 1115 | 0 |
| tt | 70 | 0 of 20 | 1126 | 21.9 | 1192 | 1081 to 1155 | 1100 | 0 |
| ss_cold | 0 | 0 of 20 | 1176 | 9.1 | 1203 | 1156 to 1189 | 1175 | 0 |
| ss_cold | 70 | 0 of 20 | 1103 | 23.1 | 1172 | 1057 to 1134 | 1082 | 0 |
| ff_hot | 0 | 0 of 20 | 1152 | 22.0 | 1218 | 1107 to 1180 | 1126 | 0 |
| ff_hot | 70 | 0 of 20 | 1152 | 21.7 | 1217 | 1106 to 1180 | 1120 | 0 |
| ss_cold_lowrc | 0 | 0 of 20 | 1216 | 9.4 | 1245 | 1197 to 1230 | 1216 | 0 |
| ss_cold_lowrc | 70 | 0 of 20 | 1137 | 24.3 | 1210 | 1085 to 1171 | 1122 | 0 |
| ff_hot_highrc | 0 | 0 of 20 | 1122 | 21.7 | 1187 | 1078 to 1149 | 1096 | 0 |
| ff_hot_highrc | 70 | 0 of 20 | 1115 | 21.0 | 1178 | 1072 to 1142 | 1085 | 0 |
| sf_cold_lv | 0 | 0 of 20 | 1187 | 9.3 | 1215 | 1167 to 1201 | 1187 | 0 |
| sf_cold_lv | 70 | 0 of 20 | 1096 | 34.0 | 1198 | 1029 to 1133 | 1069 | 0 |
| fs_cold_lv | 0 | 0 of 20 | 1107 | 52.4 | 1264 | 904 to 1145 | 1104 | 1 |
| fs_cold_lv | 70 | 0 of 20 | 1079 | 110.5 | 1410 | 758 to 1139 | 1090 | 2 |
| sf_hot_hv | 0 | 0 of 20 | 1228 | 9.7 | 1257 | 1207 to 1241 | 1227 | 0 |
| sf_hot_hv | 70 | 0 of 20 | 1101 | 41.5 | 1226 | 1049 to 1165 | 1083 | 0 |
| fs_hot_hv | 0 | 0 of 20 | 1142 | 55.1 | 1307 | 924 to 1178 | 1144 | 1 |
| fs_hot_hv | 70 | 0 of 20 | 1040 | 174.0 | 1562 | 770 to 1178 | 1135 | 6 |

startup and startup_slow at all fifteen corners on commit 873ea5f, which adds the slew detector's mend (`python3 runs/crossed/crossed.py run --bench startup --bench startup_slow`, cores 0 and 1) met bias_startup with one bias_ok edge in every case. The longest start-up, 300 ns after en at ss_cold, is integration ringing on the sink current (doc/failures/slew-detector-after-collapse.md), and the next is 181 ns at sf_cold_lv. On the 1 ms ramp bias_ok rose between 1073 mV (sf_hot_hv) and 1215 mV (ss_cold_lowrc). At sf_hot_hv ib_a was then at 74% of its final value, and at 93 to 98% at every other corner. settle at ff_hot_lv read 0.063% on f4a0080 (doc/failures/shared-vg-hold-settling.md). The probe ramp_detectors puts bias_gen alone on the wake bench's supply collapse and 10 us ramp. On the cell of 873ea5f it ran at tt, ss_cold, ss_cold_hv, ff_hot, ff_cold, ff_cold_lv, fs_cold_lv and fs_hot_hv, and the slew detector read bad from a supply of 0.09 to 0.65 V on, below the level at every one of them.

Two faults of the level are open, and neither was mended here.
- Where the diode pair sets the level (ss and sf with low passives at 0 C), it lies at 1216 to 1228 mV with about 9.5 mV of spread, so its mean plus three sigma reaches 1245 mV at ss_cold_lowrc and 1257 mV at sf_hot_hv, over the 1.25 V minimum supply there. Every sample rose.
- At the fs corners, and at fs_hot_hv in 6 of 20 samples at 70 C, bias_ok rises once at 0.75 to 0.9 V on the 1 ms ramp and falls again, and only then rises at its level. In two such samples at fs_hot_hv and 70 C the pulse lasted 13 and 30 us, long enough for the controller to leave reset and raise valid at about 0.78 V. The previous cell shows the same pulses at fs_hot_hv (0.76 V in the lowest sample), so they do not come from the shorter drop. The locked corners do not show them (bias_ok_single_edge), and startup_slow at fs_hot_hv without mismatch gives one edge.
These samples spread the level's figures at the fs corners in the table above.

## Not run

sample40, sample20, wake, wake_ramp, powerdown, feedthrough and offset were not run at the crossed corners, nor any bench with mismatch samples but supply_level. The rows that only those benches hold (hold_common_mode, valid_after_settling, wake_up, feedthrough, offset_mismatch and the whole-circuit SNDR rows among them) have no crossed figure.
