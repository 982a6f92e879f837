# phase_gen track too short for the OTA reset at ss

With the interlock on phi2_n, phi1e rose four gates after clk (request_n, phi2_n, track_n, phi1e) but fell two gates after it, and the last of the four was a nand2_4 pulling 110 fF up through hvt PMOS. At tt that rise alone took 564 ps of the 1176 ps from clk to phi1e. `signoff sim signoff/sampler.toml phases --corner ss_cold` gave track_ns = 10.92 (11.51 at ss_hot), which left the OTA reset short by about half a nanosecond, and the settle bench at ss_hot read 0.121% against 0.1%.

The track time is the half period minus the difference between the rising and the sampling delays, so widening drivers that sit on both paths barely moves it. We tried the changes below in a copy of the phases testbench that drives sel and run from PWL sources in place of the controller, with the same clock buffer and loads. A nand2_8 for phi1e, a nand2_8 for the hold gate and an inv_12 for phi2 brought ss_cold to only 11.45 ns, because the faster phi1e fall shortened the sampling delay by nearly as much as the rise gained.

The fix makes the phi1e driver asymmetric and shortens the interlock:

- phi1e is driven by two nand3_4 (track_n on two inputs) and a nand2_4 in parallel, 20 um of PMOS for the rise and a weaker NMOS path for the fall.
- request_n is a nand2_4 on clk and selrun, and phi2 is an inv_4, which takes load off phi2_n, the interlock net.
- phi2_n drives the top of the track_n NMOS stack, since it arrives last.
- phi2 rises from a nand3_1 copy of the phi1 driver instead of from phi1 itself (see below).

The phases bench then gave track_ns = 12.17 at ss_cold, 12.17 at ss_hot and 12.31 at tt, with the sampling delay at tt going from 562 to 663 ps. With the other cells of the channel held the same, the settle bench went from 0.160% to 0.128% at ss_hot and from 0.319% to 0.208% at ss_cold, nearly all of it reset memory. Both still miss the 0.1% row.

Two other attempts along the way did not help. A nand2_2 copy of phi2_n, meant as a lighter and earlier interlock, rose within 4 ps of phi2_n at tt. Driving phi1e from an inv_16 behind an a31oi_4 (run on B1 through an inverter) put two series PMOS on the sampling edge, so the sampling delay became 709 ps at tt and phi1 fell before phi1e at ss_cold.

In the same copy, taking phi1_n from the loaded phi1 with an inv_2 gave a falling non-overlap of 1134 ps at tt, and 936 ps with a nand2_4 with tied inputs, because the three-high stack of the phi1 driver discharges 110 fF slowly. The nand3_1 copy falls with the driver's input, and the phases bench gives 462 ps at tt and 254 ps at ff_hot. Note that this non-overlap is taken at vdd/2. In the testbench copy, at 20% of vdd, phi2 starts to rise 0.08 to 0.14 ns before phi1 has come down to the same level at tt, ss_hot and ff_hot. Both gates are then near 0.27 V, below the threshold of the lvt switches.
