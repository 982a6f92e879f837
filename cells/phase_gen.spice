* phase_gen: gated, non-overlapping track and hold phases of one channel from kit cells

.subckt phase_gen vdd vss clk sel run phi1 phi1e phi2 s1

* channel enable, settled while clk is low
Xselrun sel run vss vss vdd vdd selrun sky130_fd_sc_hd__and2_1

* hold: phi2 falls as clk rises and rises once phi1 has fallen
Xrequest clk selrun vss vss vdd vdd request_n sky130_fd_sc_hd__nand2_4
Xhold phi1_n request_n vss vss vdd vdd phi2_n sky130_fd_sc_hd__nand2_8
Xphi2 phi2_n vss vss vdd vdd phi2 sky130_fd_sc_hd__inv_4

* phi2 rises once a copy of the phi1 driver has fallen. The nand3_1 sees the
* same input as the loaded driver and falls a little sooner, which keeps the
* falling non-overlap near 0.45 ns at tt instead of waiting for the 110 fF
* slope.
Xreplica track_n track_n run vss vss vdd vdd phi1_copy sky130_fd_sc_hd__nand3_1
Xphi1_n phi1_copy vss vss vdd vdd phi1_n sky130_fd_sc_hd__inv_2

* Sampling edge: clk falling to phi1e falling through track_n and the phi1e
* drivers, the same cells in both channels. The track interlock is phi2_n,
* the input of the phi2 driver, on the top of the NMOS stack because it
* arrives last.
Xtrack phi2_n clk selrun vss vss vdd vdd track_n sky130_fd_sc_hd__nand3_4

* phi1e is driven by three cells in parallel, 20 um of PMOS against a weaker
* NMOS path. The hvt PMOS sets the track start at ss and 1.25 V, and the
* slower fall adds less to the sampling delay than the faster rise saves.
Xearly track_n track_n run vss vss vdd vdd phi1e sky130_fd_sc_hd__nand3_4
Xearly_2 track_n track_n run vss vss vdd vdd phi1e sky130_fd_sc_hd__nand3_4
Xearly_3 track_n run vss vss vdd vdd phi1e sky130_fd_sc_hd__nand2_4

* phi1 is a single nand3_4 like two of the phi1e cells, so at tt it rises
* about 0.15 ns after phi1e and falls about 0.35 ns after it
Xlate track_n track_n run vss vss vdd vdd phi1 sky130_fd_sc_hd__nand3_4

* S1 closes in hold and whenever the channel is idle
Xs1 phi2_n run vss vss vdd vdd s1 sky130_fd_sc_hd__nand2_4

* internal wire
Cw_selrun selrun vss 1f
Cw_request request_n vss 1f
Cw_phi2_n phi2_n vss 2f
Cw_phi1_copy phi1_copy vss 1f
Cw_phi1_n phi1_n vss 1f
Cw_track track_n vss 3f

.ends phase_gen
