# phase_gen from one cross-coupled gate per phase

A phase generator with one gate per phase was tried for the longer track. phi2 was an a21oi_4 on clk and selrun with phi1 as B1, and phi1e and phi1 were an o21ai_4 and an o211ai_4 on phi2 and the gated clock, with run as B1. Each phase then waits for the loaded phase it excludes, which is a true interlock.

It failed on the rising edges. The o21ai and a21oi pull up through two hvt PMOS in series, and at 1.35 V phi1e rose 1.36 ns after phi2 fell. phi2 still fell 464 ps after clk, because the a21oi_4 discharges 110 fF through two stacked NMOS. In a copy of the phases testbench that drives sel and run from PWL sources in place of the controller, the track was 11.22 ns at tt and 9.20 ns at ss_cold. We went back to NAND gates, whose rising edges need only one PMOS to turn on, and kept the interlock on phi2_n.
