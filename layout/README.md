# Drawn channel

One sample-and-hold channel (sh_channel with its sh_ota and sh_cmfb) is drawn by `layout/sh_channel.py` in klayout.db shapes on the SKY130 layers, and `make layout` writes it to build/layout/sh_channel.gds. The same target writes the schematics that LVS reads (build/layout/*.spice), which are the cells without their estimated wire loads, since the extracted netlist carries the real wiring. signoff/channel.toml judges DRC (KLayout and Magic), LVS (Magic and netgen) and the settling row on the extracted channel alone.

![sh_channel](../doc/sh_channel_layout.png)

## Floorplan

The transistors sit in rows, from the bottom up:

| Row | Contents |
|---|---|
| 1 | OTA input pair, interdigitated (ABBA), in its own n-well tied to tail |
| 2 to 4 | OTA PMOS: tail, mirrors and cascoded sources, with the run inverter's PMOS and the bias cut |
| 5, 6 | OTA NMOS: flipped followers, turn-around, output sinks and power-down pull-downs |
| 7 | Input resistors (res_high_po, 2 um wide) |
| 8 | Channel switches, p half on the left and n half on the right |
| 9 | CMFB NMOS, reference cuts and pull-downs |
| 10 | CMFB PMOS, under the CMFB capacitors |

Every device is drawn from its own fingers, with the source and drain columns running up on met1 to stacked met2 buses and the gate taken from a contacted poly bar. Matched pairs with a common source (the input pair and the da/db, sp/sn, cp/cn, ka/kb, fa/fb, ia/ib, pa/pb and up/un mirrors) share one diffusion in ABBA order, so each pair has a common centroid along the row. A mirror is drawn in the finger width of its reference (cp/cn in 1 um fingers like xm1, da/db, sp/sn and fa/fb in 2.5 um, pa/pb and up/un in 4.5 um), because the lvt devices' current density depends on finger width and an unequal finger moves the output common mode (failure note "Drawn channel loses its common mode to wiring"). Each row has its body tap along its bottom edge.

Above each row lies its routing channel. Every terminal leaves on a met2 stub that rises to a met3 track, one track for each net of the row, and met4 trunks join the tracks of one net in different channels. A trunk is placed near the middle of its own stubs, which keeps the long vertical wires short. The ports are labelled on their trunks.

The capacitors are at the top. C1, C2 and C3 of each half are two MIM units each, 11.03 um on a side (0.25 pF), which makes twelve units in a core of four columns by three rows. A ring of 18 dummies of the same size surrounds the core, with both plates of every dummy tied to vss:

| Row | Column 1 | Column 2 | Column 3 | Column 4 |
|---|---|---|---|---|
| top | C3p | C3n | C1n | C1p |
| middle | C2p | C2n | C2n | C2p |
| bottom | C1p | C1n | C3n | C3p |

The p units fill the outer columns and the n units the inner ones, so the columns read ABBA like the matched transistor pairs, and the two units of every capacitor lie point-symmetric about the centre of the array. All six capacitors therefore share one centroid. The script stops if a capacitor's units are not centred on the array, or if their area differs from the schematic's by more than 1%. Two 11.03 um units are 0.3% above the schematic's single 15.65 um device by the kit's model and 0.7% below it in area, which LVS accepts because it merges units in parallel.

No wire of the array runs under a unit. Each unit's top plate leaves by a met4 tab to a met3 pad beside it, because capm may not cover via2 and unrelated met3 must stay 1.34 um away, and its bottom plate leaves by a met3 tab on the same side. Both tabs reach met2 lanes in the gap next to the column. The outer columns leave outwards and the inner columns into the middle gap, so the p lanes lie at the two sides of the array and the n lanes in the middle, with a vss lane between every two signal lanes. Below the array the tracks follow ARRAY_TRACKS, with a vss shield between every two of the ten capacitor nets, and the trunks of those nets keep a free slot between them.

The shields matter because a femtofarad between two of these nets either couples the halves or adds to one capacitor and not to the others. A first unit array put p and n wires side by side and missed the settling row (doc/failures/sh-channel-unit-array-coupling.md). A first draft of this array, without the shield lanes and the free trunk slots, held 9 mV less at tt, because neighbouring lanes and trunks added about 12 fF across C3p (vgp to outp and ap to outp). The extracted couplings between the halves, against the earlier layout with one MIM for each capacitor:

| Nets | One MIM each (fF) | Unit array (fF) |
|---|---|---|
| outp, outn | 2.2 | 2.4 |
| ap, an | 0.0 | 0.9 |
| bp, bn | 3.6 | 0.7 |
| vxp, vxn | 0.5 | 1.3 |
| vgp, vgn | 22.1 | 7.1 |
| any p net to any n net | 77.3 | 28.8 |

The OTA's 400 fF output capacitors and the CMFB's four 50 fF capacitors stand in two columns to the right of the ring. Their bottom plates leave through met3 tabs below them, and their top plates through met4 tabs to met3 pads beside them.

## Following the schematic

Device sizes are in the tables at the top of the script (OTA, CMFB and CHANNEL, in the cells' own net names), and the placement is in ROWS. A finger width that does not divide a device's width stops the script, as does a device that no row places. After any change to a cell, run `signoff extract signoff/channel.toml sh_channel` (a few seconds) for LVS, then `signoff run signoff/channel.toml`.

## In the whole circuit

signoff/sampler.toml simulates both channels of the sampler from this layout. `make layout` runs `signoff extract signoff/channel.toml sh_channel` (LVS and Magic's extraction, capacitance only) and then layout/merge_fingers.py, which writes every transistor's fingers back as one instance with `m` and `mult` equal to the finger count. Fingers of one device share their gate, body, length, width and both ends, so the merge keeps the currents, the junction areas and the capacitances exactly, and the kit scales the merged device's mismatch by 1/sqrt(l·w·mult) as it would for the fingers together. Every wiring capacitance stays. The channel's 461 fingers become 103 instances. The kit logic cells of phase_gen and the clock path are taken the same way from `signoff extract layout/kit.toml`, because they hold about half of the whole circuit's transistors. With both merges, sample40 at ff_hot took 300 s of analysis time and wake at ff_hot 418 s, against 578 s and 820 s with only the channel merged (`signoff sim signoff/sampler.toml BENCH --corner ff_hot`, run by hand with other runs sharing the machine). Of wake's gain, 108 s came from stopping its unused clock source, whose edges had cost time steps.

## Results

The cell is 142.1 by 297.1 um (41,816 um² by signoff's count) and carries 2,608 fF of extracted wiring. DRC (KLayout and Magic) and LVS pass, and LVS catches the planted fault tests/faults/bus_stair_short.patch. The figures below come from `signoff run -j 2 signoff/channel.toml` on commit 54b6304, bench channel, on the extracted netlist (capacitance only). That run ended SIGNOFF PASS.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| settling_error_pct (limit ±0.1) | 0.023 | 0.047 | 0.019 | -0.049 |
| held_final_mv | 398.4 | 396.1 | 394.1 | 396.4 |
| hold_cm_v | 0.584 | 0.544 | 0.538 | 0.748 |
| reset_cm_v | 0.240 | 0.225 | 0.232 | 0.326 |
| channel_current_ua | 967 | 911 | 948 | 1052 |
| Analysis time (s) | 52.2 | 61.3 | 53.8 | 54.2 |

With one MIM for each capacitor the same bench read -0.016, 0.012, 0.007 and 0.061% and held 398.2, 396.6, 394.4 and 394.3 mV at the four corners, so the array moves the held value by 2.1 mV at most. On the schematic the same bench reads 0.0009% and a hold common mode of 0.609 V at tt (`signoff sim signoff/channel.toml channel --corner tt --schematic`), and 0.0035% and 0.530 V at ss_cold (the same command at ss_cold).
