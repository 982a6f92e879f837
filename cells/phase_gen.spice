* phase_gen: gated, non-overlapping track and hold phases of one channel from kit cells

.subckt phase_gen vdd vss clk sel run phi1 phi1e phi2 s1

* channel enable, settled while clk is low
Xselrun sel run vss vss vdd vdd selrun sky130_fd_sc_hd__and2_1

* hold: phi2 falls as clk rises and rises once phi1 has fallen
Xrequest clk sel run vss vss vdd vdd request_n sky130_fd_sc_hd__nand3_2
Xhold phi1_n request_n vss vss vdd vdd phi2_n sky130_fd_sc_hd__nand2_4
Xphi2 phi2_n vss vss vdd vdd phi2 sky130_fd_sc_hd__inv_8
Xphi1_n phi1 vss vss vdd vdd phi1_n sky130_fd_sc_hd__inv_4

* Sampling edge: clk falling to phi1e falling through two wide NANDs.
* Both channels use this path unchanged, so their sampling instants match.
* The track interlock is phi2_n, the input of the phi2 driver. Two wide
* NANDs from phi2_n to phi1 and phi1e are slower than inv_8 on phi2, so
* both rise after phi2 has fallen.
Xtrack clk selrun phi2_n vss vss vdd vdd track_n sky130_fd_sc_hd__nand3_4
Xearly track_n run vss vss vdd vdd phi1e sky130_fd_sc_hd__nand2_4

* phi1 rises no later than phi1e and falls about 0.2 ns after it. Its
* driver is a nand3_4 with track_n on two inputs, whose three-high NMOS
* stack pulls down slower than the nand2_4 of phi1e.
Xlate track_n track_n run vss vss vdd vdd phi1 sky130_fd_sc_hd__nand3_4

* S1 closes in hold and whenever the channel is idle
Xs1 phi2_n run vss vss vdd vdd s1 sky130_fd_sc_hd__nand2_4

* internal wire
Cw_selrun selrun vss 1f
Cw_request request_n vss 1f
Cw_phi2_n phi2_n vss 2f
Cw_phi1_n phi1_n vss 1f
Cw_track track_n vss 2f

.ends phase_gen
