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

The capacitors are at the top. C1, C2 and C3 of both halves are one 15.65 um MIM unit each (0.5 pF), in a 3 by 2 array inside a ring of 14 dummies whose plates are tied to vss:

| | left | middle | right |
|---|---|---|---|
| upper | C1p | C2n | C3p |
| lower | C3n | C2p | C1n |

Each p and n pair lies point-symmetric about the centre of the array. The OTA's 400 fF output capacitors and the CMFB's four 50 fF capacitors stand in two columns to the right. Each unit's bottom plate leaves through a met3 tab below it, and its top plate through a met4 tab to a met3 pad beside it, because capm may not cover via2 and unrelated met3 must stay 1.34 um away. Both then run down on met2 to the channel under the array.

## Following the schematic

Device sizes are in the tables at the top of the script (OTA, CMFB and CHANNEL, in the cells' own net names), and the placement is in ROWS. A finger width that does not divide a device's width stops the script, as does a device that no row places. After any change to a cell, run `signoff extract signoff/channel.toml sh_channel` (a few seconds) for LVS, then `signoff run signoff/channel.toml`.

## Results

The cell is 130.1 by 294.4 um (37,911 um² by signoff's count) and carries 2,482 fF of extracted wiring. DRC (KLayout and Magic) and LVS pass, and LVS catches the planted fault tests/faults/bus_stair_short.patch. The figures below come from `signoff run signoff/channel.toml`, bench channel, on the extracted netlist (capacitance only):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| settling_error_pct (limit ±0.1) | -0.016 | 0.012 | 0.007 | 0.061 |
| held_final_mv | 398.2 | 396.6 | 394.4 | 394.3 |
| hold_cm_v | 0.572 | 0.529 | 0.528 | 0.732 |
| reset_cm_v | 0.240 | 0.221 | 0.230 | 0.323 |
| channel_current_ua | 967 | 910 | 948 | 1052 |
| Analysis time (s) | 57.9 | 54.2 | 53.5 | 53.5 |

On the schematic the same bench reads 0.0009% and a hold common mode of 0.609 V at tt (`signoff sim signoff/channel.toml channel --corner tt --schematic`), and 0.0035% and 0.530 V at ss_cold (the same command at ss_cold). The hold common mode of the extracted channel is 37 mV lower than the schematic's at tt and equal at ss_cold.
