# Drawn channel loses its common mode to wiring

The first drawn sh_channel passed DRC and LVS, but its extracted netlist missed the settling row at tt by a wide margin (channel bench, extracted: -1.27% against 0.0009% on the schematic) and held its common mode at 0.34 V instead of 0.61 V. Every net that touched more than one row went to a met4 trunk at the left edge of the cell, and the CMFB's switches and PMOS sat at the bottom, about 250 um from their 50 fF capacitors at the top. That left 75 to 110 fF of wiring on cms and on the four refresh-capacitor plates, where the schematic assumes 3 fF, and long parallel tracks and trunks coupled the two plates of the same capacitors.

The fix puts each trunk next to the middle of its own stubs, spreads tracks and trunks apart (0.9 and 1.6 um pitch), and moves the switch row, the CMFB's NMOS and its PMOS to the rows just below the capacitor array, with the CMFB's PMOS under its capacitors. cms then carries about 45 fF in all (11 fF to vss) and the bench reads -0.076% at tt, but the slow corners still missed (-0.212% at ss_cold, -0.160% at ss_hot) and the hold common mode was 0.35 V at ss_cold against 0.53 V on the schematic.

## The remaining common-mode error came from finger widths

We took the extracted netlist of that layout at ss_cold and reran the channel bench with parts of its wiring removed:

| Extracted wiring at ss_cold | settling_error_pct | hold_cm_v | reset_cm_v |
|---|---|---|---|
| all of it | -0.212 | 0.349 | 0.151 |
| without the phase-line couplings (phi1, phi1e, phi2, s1, run) to cms, cmc and the refresh plates (7.6 fF) | -0.243 | 0.381 | 0.152 |
| with every coupling averaged with its p/n mirror | 0.135 | 0.356 | 0.154 |
| without anything on cms, cmc and the refresh plates (185 fF) | -0.024 | 0.415 | 0.175 |
| without any wiring (2,423 fF) | -0.032 | 0.425 | 0.177 |
| schematic (`--schematic`) | 0.003 | 0.530 | 0.210 |

The phase lines couple at most 1.7 fF into a CMFB node (phi2 to rnr), and neither removing them nor making the couplings symmetric helps. Without any wiring at all the reset common mode still sits 33 mV below the schematic's, so half of the error is in the devices. The output current of the OTA is the difference of mirrored currents, and the layout had drawn mirror pairs with unequal finger widths: the cmc sinks xcp/xcn (12/0.5) in 3 um fingers against their 1 um reference xm1, the fold xfa/xfb in 2.25 um fingers against 5 um in xda/xdb, and the output sources xup/xun in 6 um fingers against 4.5 um in xpa/xpb. The kit's lvt models give a current density that depends on finger width, so each ratio was off and the CMFB, whose fast path has a gain of only about 2, let the virtual grounds drift. The output sinks then leave saturation at the low hold common mode, the hold gain depends on the common mode, and the common-mode memory of the switched-capacitor CMFB carries the previous sample into the first one after a step.

The fix draws every mirror in the finger width of its reference: xcp/xcn in 1 um fingers, xda/xdb, xsp/xsn and xfa/xfb in 2.5 um fingers, and xup/xun in 4.5 um fingers like xpa/xpb. The CMFB wiring is unchanged. On the extracted netlist the hold common mode is now 0.57 V at tt and 0.53 V at ss_cold, as on the schematic, and the row is met at every corner (see the layout notes for the figures).
