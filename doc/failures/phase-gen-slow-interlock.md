# phase_gen non-overlap far above 0.4 ns at 1.35 V

The first phase_gen took the track interlock from the loaded phi2 output
through a nor2_2, and made phi1 from phi1e with a buf_4 that drove the
110 fF load itself. At 1.35 V the kit cells are much slower than at their
1.8 V rating, and `signoff sim signoff/sampler.toml phases --corner tt`
gave a rising non-overlap of 1808 ps, a falling one of 934 ps and a phi1e
lead of 642 ps. phi1 rose 2.5 ns after clk, which is a fifth of the 12.5 ns
track.

The fix takes the interlock from phi2_n, the input of an inv_8 phi2 driver,
straight into a nand3_4 on the sampling path, drives phi1e from a nand2_4
and phi1 from a nand3_4 with track_n on two inputs (its taller NMOS stack
gives the lead, with no buffer in the way of the rising edge), and widens
the hold feedback (inv_4, nand2_4). The same bench at tt then gave 369 ps,
818 ps and 189 ps, with phi1e high for 11.9 ns. A buf_2 in front of the
phi1 driver was tried on the way and gave a 371 ps lead with the nand3_4.
