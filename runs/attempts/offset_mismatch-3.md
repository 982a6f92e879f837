# offset_mismatch, attempt 3: a new OTA output stage, C3 = 1.5 C1 and the refresh off the virtual grounds

The third attempt changed the channel as a whole. Its cells are kept beside this note: sh_ota.spice is the OTA of the 30-sample run below, and channel.diff holds the sh_channel, sh_cmfb and loop bench changes. bias_gen's Vg ladder went from 0.185 to 0.234 of vdda (xrl1 42.5, xrl2 138.8). The landed channel is still the one of attempts 1 and 2, so the row stays missed at 8.48 mV.

## What changed

| Change | Reason |
|---|---|
| Outputs sunk by an NMOS mirror (nfet_01v8, four times the input current) and sourced by fixed cascoded pfet_01v8_lvt sources (680/2 and 680/1) | One mirror pole in the signal path, long PMOS devices for output resistance at both output levels, fewer matched pairs |
| Wide-swing bias for every cascode (diode plus res_high_po), so the pair drains, the sink drains and the source drains sit at set levels over corners | The sink and the source must stay in saturation at the reset level and in hold |
| A catch device from the tail into cmc, gated at about 0.55 V | With fixed sources, an input CM that cuts off the pair latches the outputs high through the reset. The loop bench's operating point found that state before the catch was added |
| C3 = 0.75 pF (held value 2/3 of the input), Vg = 0.231 vdd | The reset level rises to 0.29 to 0.34 V, where the NMOS sinks keep their gain, and the hold CM stays at mid-supply without injection capacitors |
| CMFB refresh capacitors laid across the sense capacitors on phi1e, emptied against Vg in hold | They leave the virtual grounds while the reset still drives them, so they add no hold-only charge |
| C1 and C2 with their bottom plates off the virtual-ground side, xsap 4 um | Less capacitance that joins a virtual ground only in hold |

## Figures

Run: `signoff sim signoff/sampler.toml offset --corner tt` (30 fixed-seed samples), schematic, with the cells above.

| Figure | Landed channel | Attempt 3 |
|---|---|---|
| difference, mean plus and minus 3 sigma (mV) | -7.2 to 8.5 | -3.02 to 3.31 |
| sigma of the difference (mV) | 2.6 | 1.05 |
| sigma of the reset level, the OTA offset (mV) | 6.5 to 7 | 2.25 |
| slope of the held value against the reset level | 0.27 | 0.18 |
| held value not following the reset level, sigma per channel (mV) | 0.69 | 0.58 |
| held value, sigma per channel (mV) | 1.8 | 0.70 |

The split was fitted over the 60 channels of the 30 samples (the offset bench now prints each channel's reset level beside its held value).

## Where the rest comes from

A deterministic split was run on scratch copies of the offset deck with mismatch off: a 1 mV source in series with the gate of one device on the p side (10 mV for the switches), or one MIM larger by 0.1%, and the held value of channel A read. First OTA pass (cascode xkp nfet_01v8_lvt 200/0.3, sink drain at 0.19 V):

| Device | Reset level per mV | Held value per mV |
|---|---|---|
| xip, input pair | 0.99 | 0.036 |
| xda / xsp, mirror | 0.89 / -0.90 | 0.21 / -0.23 |
| xup, PMOS source | -0.92 | 0.37 |
| xcp, CM sink | -0.27 | 0.38 |
| xkp, NMOS cascode | -0.27 | 0.65 |
| xsop, reset switch (per 10 mV) | -0.11 | 0.19 |
| C1 / C2 / C3 (per 0.1%) | 0 | 0.08 / 0.11 / -0.21 |

With the cascode as nfet_01v8 400/0.5, its drain at 0.16 V and the mirror at L = 0.5, xkp fell to 0.10, xsp to -0.14, xda to 0.02 and xup to 0.13 mV per mV, while xcp stayed at 0.36. Weighted with the kit's mismatch, the CM sink pair and the pair itself now dominate.

The CM sink matters because cmc is far from steady at the end of each phase. In the nominal transient the output CM moves by about 0.45 V between reset and hold, the catch and the CM sinks are the only devices that can pull it down, and cmc ends reset near 0.79 V and hold near 0.61 V. A Vth difference in xcp/xcn then turns that swing into a differential current that differs between reset and hold.

## Why it was not adopted

The stability rows, which the landed channel meets, regressed (`signoff sim signoff/sampler.toml loop --corner C`, same cells): the reset-phase DM margin was 51.6, 57.9, 60.6 and 44.4 degrees at tt, ss_cold, ss_hot and ff_hot, and the reset-phase CM margin 40.6 and 36.4 degrees at tt and ss_cold. A 360 ohm resistor in series with the output compensation raised the DM margin to 61 to 74 degrees at every corner, but with CM sinks small enough for 45 degrees of CM margin, the output CM no longer settled within the 12 ns reset (0.44 V at the end of reset against Vg = 0.31 V in the channel transient at tt). A differential compensation capacitor cut the CM load and brought the reset CM to 0.36 V, but took the ss_cold CM margin to 36 degrees. No whole-circuit bench (settle, sample40, feedthrough, wake) was run on these cells.

## Next

The OTA needs CM authority that does not depend on the small-signal CM gain: a CMFB that drives the PMOS sources and the NMOS sinks together, or a CM slew path that only acts during the first nanoseconds of each phase. With the output CM settled at the end of each phase, the CM sink mismatch drops out, and the table above puts the difference near 1 mV at three sigma.
