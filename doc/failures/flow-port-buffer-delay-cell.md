# Controller outputs buffered with a delay cell

The first flow run of the controller placed `sky130_fd_sc_hd__clkdlybuf4s15_1` on every input and output port. That is what `buffer_ports` picked with no cell given, and with `MATCH_CELL_FOOTPRINT = 1` the repair steps could not swap it for a plain buffer of another footprint. Each port buffer cost about 1.2 ns at ss_n40C_1v28, and the flow's own final report gave a worst setup slack of only 0.37 ns (run_b_q to run_b, against the 5 ns output budget).

Fix: `BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2` in flow/config.mk. The port buffers then take about 0.5 to 0.8 ns at the slow corner, and `make -s flow` gave `setup_slack_ns = 0.9614` (sel_a_q to sel_a).
