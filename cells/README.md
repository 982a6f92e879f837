# Cells

One block a file, hand-written SPICE on the SKY130 kit. Every MOSFET carries its junction areas, and each cell has small capacitors for its estimated wiring. The leaf cells that sign-off lists are sh_ota, sh_cmfb, sh_channel, bias_gen and phase_gen. biaxial_sampler.spice (the top level) and controller.spice (the controller's d_cosim wrapper) are included by the decks.

CHANNEL_SECTION

## bias_gen

bias_gen is a beta-multiplier (constant-gm) core of 10 uA a branch, with cascoded NMOS sinks that take 20 uA each out of the channels' ib pins. The core runs on a local rail (vdda) behind one hvt header, so power-down opens the header, pulls vdda and every analog node to vss, and leaves only the header's and the logic's leakage. A static start-up injector pulls vbp down while the current detector says the core is off, and it is off once the core runs. Vr comes from a two-stage Miller buffer and Vg from a decoupled ladder.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.25 to 1.45 V |
| en | input | vdd-level logic from a kit buffer, low is power-down |
| ib_a, ib_b | output | Sink 20 uA at tt out of a channel's diode-connected PMOS; high impedance in power-down |
| vr | output | About 0.33 V from a buffer, 8 pF of MIM on the pin |
| vg | output | 0.185 vdd from a 60 kohm ladder, 1.8 pF of MIM on the pin |
| bias_ok | output | Rail-to-rail logic, high when the bias is up and the supply is usable, low in power-down |

### Operation

The core's n2 is four times n1 and both sit near moderate inversion, so the current rises with temperature and falls with the resistor corner (about -22% at ss_cold and +35% at ff_hot against tt). A PMOS cascode on p2 and NMOS cascodes on n2 and on the two sinks, biased from a small diode (vcn), keep the current within about 3% from 1.25 to 1.45 V.

Vr is the sum of a small share of vdd and a larger share of an NMOS gate drop (vq), taken by a resistor network at the buffer's input. The gate drop is high at the slow corner, where the supply is low, and low at the fast corner, so Vr stays near 0.33 V at every corner with a slope of about 0.1 V/V. The buffer's output is a common-source NMOS with a PMOS source and 8 pF on the pin. Its impedance is about 150 ohm at 10 kHz and peaks near 1.1 kohm at 8 MHz. The switched C1 load pulls vr down by about 18 mV at the start of each track, and the buffer restores it within the track, so the value at the end of a track sits a few mV above the buffer's DC level. We trimmed the network for the end-of-track value with both channels at 40 MS/s.

bias_ok is the AND of three detectors, through a Schmitt trigger and a buffer:

| Detector | High (good) when | Sets the threshold at |
|---|---|---|
| Current | A copy of the core's NMOS current (5 uA) beats a resistor from vdd, about half the final current | low supply, before the core runs |
| Diode pair | vdd exceeds one PMOS diode drop plus one NMOS gate drop | ss corners |
| Switch replica | An lvt NMOS with its source on vr and its gate on vdda passes 1 uA, about 0.2 V of overdrive | tt and ff corners |

The current detector's pull-up is a resistor, not a current copy, so below about 0.8 V, where every device is subthreshold, it still reads the core as off and bias_ok stays low.

### Power-down

With en low the header is off, vdda and every analog node are pulled to vss, vr and vg are grounded, the sinks' gates sit at vss (so ib_a and ib_b float up to the channels' own pull-ups), and bias_ok is low. The startup bench reads the supply current from a transient with en low.

### Results

Figures from benches/startup.sp (startup) and benches/startup_slow.sp (startup_slow), schematic.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Sink current ib_a (uA) | 19.66 | 15.32 | 18.64 | 26.62 |
| Start-up after en (ns) | 107 | 153 | 137 | 96 |
| Start-up after 0.1 us ramp (ns) | 86 | 135 | 119 | 63 |
| Start-up after 10 us ramp (ns) | 0 | 0 | 0 | 0 |
| Vr at the end of a track, both channels at 40 MS/s (mV) | 329.3 | 326.6 | 317.8 | 334.0 |
| Vr unloaded, 1.25 and 1.45 V (mV) | 314 / 334 | 321 / 341 | 313 / 333 | 314 / 332 |
| Vg at the end of a track (mV) | 248.5 | 226.5 | 227.4 | 268.1 |
| Supply current, enabled (uA) | 165 | 131 | 147 | 215 |
| Supply current, power-down (uA) | 0.0005 | 0.00002 | 0.0009 | 0.047 |
| bias_ok threshold, 10 us ramp (mV) | 1071 | 1181 | 1067 | 1038 |
| bias_ok threshold, 1 ms ramp (mV) | 1066 | 1174 | 1062 | 1035 |
| ib_a when bias_ok rises on the 1 ms ramp (% of final) | 90 | 96 | 90 | 88 |
| bias_ok ahead of ib_a within 1%, after en (ns) | 89 | 123 | 108 | 83 |

A start-up time of 0 means ib_a was already within 1% of its final value when vdd reached 99% of its own. The unloaded Vr row comes from a dc sweep in a scratch deck, not from a signoff bench. bias_ok rises once on every ramp. It rises before ib_a is within 1% by design, because the current detector fires at about half the final current. On a slow ramp ib_a keeps following vdd by a few percent, so bias_ok is well ahead there (up to 2.1 us on the 10 us ramp at ff_hot).

The supply current includes the buffer's share of the switched Vr load. At tt it is 165 uA, or 0.22 mW. The sink current moves by 2.7% from 1.25 to 1.45 V at tt (dc sweep).

### Open points

- ib_a at ff_hot is 35% above tt, against the ±30% aim. The current follows the resistor corner (±14%) and rises about 26% from 0 to 70 C, which is the nature of a constant-gm core.
- Vg is 0.181 vdd at the ss corners rather than 0.185, because of the header and resistor heads.

## phase_gen

Each channel's phase_gen (cells/phase_gen.spice, kit sky130_fd_sc_hd cells only) gates the buffered clock with its sel and run. The falling edge of clk reaches phi1e through a nand3_4 and a nand2_4, and that edge is the sampling instant. Both channels use the same path, so their sampling instants match. phi1 rises no later than phi1e and falls about 0.2 ns after it, because its nand3_4 driver pulls down through a taller stack. phi2 is interlocked both ways: phi1 and phi1e wait for the input of the phi2 driver, and phi2 waits for phi1 itself to fall. s1 is phi2 or not run. With run low, sel and run block clk at the first gates, so phi1, phi1e and s1 stay high and phi2 stays low with no edge anywhere downstream.

benches/phases.sp drives two phase generators from the controller wrapper, with the clock through 50 Ω and a clkbuf_4, and 110 fF on every output (100 fF of switch gates and 10 fF of wire). en rises at 20 ns and falls at 820 ns while the clock keeps running. The figures are taken on channel A more than 300 ns after run rises.

| Figure (phases bench) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| nonoverlap_rise_ps (phi2 falling to phi1 rising) | 369 | 842 | 611 | 231 |
| nonoverlap_early_ps (phi2 falling to phi1e rising) | 577 | 1386 | 947 | 357 |
| nonoverlap_fall_ps (phi1 falling to phi2 rising) | 818 | 1789 | 1370 | 456 |
| phi1e_lead_ps | 189 | 309 | 326 | 136 |
| sample_delay_ps (clk falling to phi1e falling) | 562 | 1089 | 931 | 373 |
| track_ns (phi1e high) | 11.89 | 10.92 | 11.51 | 12.13 |
| idle_edges | 0 | 0 | 0 | 0 |
| idle_internal_edges (track_n, request_n, phi2_n, phi1_n of channel A) | 0 | 0 | 0 | 0 |
| current_ua (one phase_gen, 40 MS/s) | 15.7 | 14.3 | 14.4 | 17.1 |

At tt the rising non-overlap and the lead are close to the 0.4 ns and 0.2 ns that the design aims at, but the falling non-overlap is about twice 0.4 ns, because phi2 waits for the loaded phi1 node itself. Every delay roughly doubles from tt to ss_cold. What the channel sees is the phi1e high time (track_ns), 10.9 ns at ss_cold against the 12.5 ns half period. phi1 rises 0.2 ns (tt) to 0.55 ns (ss_cold) before phi1e, since its nand3_4 pulls up through two parallel PMOS.

When run rises, s1 falls with run and rises again with phi2, so S1 opens for about one non-overlap while the channel leaves idle. This follows from the gates and has not been measured. The channel's first samples after run come long before valid.
