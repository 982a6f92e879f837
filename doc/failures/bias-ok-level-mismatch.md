# bias_ok level too close to the minimum supply for its mismatch

With the supply ramped to 1.25 V over 1 ms and en tied high, bias_ok never rose in 4 of 20 mismatch samples at ff and 70 C, and in 1 of 20 at ff and 0 C (supply_level bench, bias_gen as sampler_core loads it). The controller then stays in reset and valid never rises, so such a part never runs from a slow regulator at the lowest supply. The benches before ran the locked corners without mismatch, where the fast corner sits at 1.45 V.

## Cause

The supply detector's rising level was 1229 mV at ff, 70 C and 1.25 V without mismatch, 21 mV under the minimum supply, and mismatch spread it by 24 mV (one sigma). Mean plus three sigma over 20 samples, supply_level on the previous cell:

| Conditions (1.25 V) | Samples in which bias_ok never rose | Mean (mV) | Sigma (mV) | Mean plus three sigma (mV) |
|---|---|---|---|---|
| ff, 70 C | 4 of 20 | 1233 | 23.8 | 1304 |
| ff, 0 C | 1 of 20 | 1220 | 23.6 | 1291 |
| tt, 70 C | 0 of 20 | | 23.5 | 1275 |
| ss, high R and C, 70 C | 0 of 20 | | 23.8 | 1253 |

The probe runs/crossed/probes/supply_terms.sp reads the detector's terms in a dc sweep over the same 20 samples at ff, 70 C. The PTAT drop (vdds less sdiv) spreads by 26 mV. It is the core's own drop across its resistor (nr, 61 mV with 2.2 mV sigma) times the drop's ratio (9.2, with 1.9% sigma from the half replica and the resistor units). sref spreads by 0.9 mV and the comparator's offset by 1.9 mV, and the level follows nr with a correlation of 0.94. The drop multiplies the mismatch of the core's NMOS pair and PMOS mirror by about nine, so the level carries it too.

## Fix

The PTAT drop has 15 resistor units instead of 17. The level falls by about 80 mV, and its mismatch shrinks with the drop. The drop's positive temperature slope had outweighed the pnp's, so the shorter drop also leaves the level flat from 0 to 70 C (ff, 1.25 V: 1152 mV at both ends, from 1220 and 1233 mV). The second Vg ladder of the same change (shared-vg-hold-settling.md) loads vdda, and the hvt header is 46 um wide instead of 40, so vdda and with it the headroom detector stay where they were. The lower level exposed a blind window of the slew detector after a supply collapse, which the old level had covered by about 5 mV at tt, and the detector was mended with it (slew-detector-after-collapse.md).

A larger core was tried first on copies of the tree (ff, 1.25 V, 70 C, 20 samples). Doubling W and L of the core's NMOS pair, its PMOS mirror, the half replica and the channel sinks halved the spread to 12.3 mV, but the bias start-up at ss_cold took 348 ns (limit 400) and the core current rose by 8%. The NMOS side alone gave 15.0 mV with a start-up of 295 ns, the PMOS side alone 21.9 mV. None was taken.

## Results

supply_level over 20 samples at 1.25 V, 0 and 70 C, on commit f4a0080, whose supply detector is that of the final cell (at ff the CI run on 26114c7 reads the same 1218 mV) (`signoff sim runs/crossed/sampler.toml supply_level --corner C --at vdd=1.25 --samples 20`). Every sample rose at every corner. The level spreads by about 22 mV where the supply detector sets it, and by about 9.5 mV where the diode-pair headroom detector sets it (ss and sf with low R and C at 0 C). runs/crossed/README.md holds the fs corners too. The rows' temperatures replace the corner's own, so ss_cold at 70 C is ss_hot.

| Corner at 1.25 V | Temperature (C) | Never rose | Level, mean (mV) | Sigma (mV) | Mean plus three sigma (mV) | Least to greatest (mV) | Falling level, mean (mV) | Extra edges |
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
| sf_hot_hv | 0 | 0 of 20 | 1228 | 9.7 | 1257 | 1207 to 1241 | 1227 | 0 |
| sf_hot_hv | 70 | 0 of 20 | 1101 | 41.5 | 1226 | 1049 to 1165 | 1083 | 0 |

On the 1 ms ramp without mismatch (startup_slow) bias_ok now rises at 1073 to 1215 mV over the fifteen corners of runs/crossed, once each, against 1175 to 1229 mV before. On a ramp that slow the slew detector stays quiet, so bias_ok now rises while the supply and the bias current are further from their final values. At sf_hot_hv the sink current is then at 74% of its final value, and at 93 to 98% at every other corner. No bench measures the held value on such a ramp. The rows that the level also guards hold at the four corners in the clean-clone CI run on commit 26114c7: valid_after_settling after en and after the 10 us and 0.1 us ramps (0.00082% at worst), bias_startup (300 ns at ss_cold, see slew-detector-after-collapse.md), bias_ok_single_edge, powerdown_current (3.99 uA at ff_hot) and the wake rows (wake_up 526 ns at ss_cold). Without the slew detector's mend the lower level failed valid_after_settling at tt (0.74%).

Two faults of the level stay open (runs/crossed/README.md). Where the diode pair sets it, at ss and sf with low R and C at 0 C, its mean plus three sigma reaches 1245 and 1257 mV. At the fs corners bias_ok can pulse at 0.75 to 0.9 V on the 1 ms ramp, in up to 6 of 20 samples, as it did on the previous cell.
