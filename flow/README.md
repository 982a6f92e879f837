# Controller layout

The controller (rtl/controller.sv) goes through the stock OpenROAD-flow-scripts flow on sky130hd, from the RTL to a routed and filled GDS. `make flow` runs it in build/flow/, which it empties first, and then times the routed block and checks its routing. It prints three figures:

```
setup_slack_ns = 0.9614
hold_slack_ns = 0.2143
violations = 0
```

The whole target takes a little over a minute on two cores (NUM_CORES = 2, about 75 s of user time). The flow's detailed router has a fixed seed (OR_SEED = 1), and two runs from an empty build/flow gave the same final database and the same figures.

| File | Contents |
|---|---|
| flow/config.mk | Flow settings |
| flow/constraint.sdc | Clock, port and derate constraints, read by the flow and by the timing step |
| flow/run.sh | The flow, the timing at each corner and the routing check |
| flow/corner_timing.tcl | Timing of the routed block with one corner's Liberty loaded |
| flow/route_check.tcl | DRC of the final route with the detailed router's checker |
| flow/rules.mk | The `flow` target |

## Settings

The flow is given both kit corners that the figures are taken at (CORNERS = slow fast), so its repair steps see the slow corner for setup and the fast one for hold. The kit has no sky130_fd_sc_hd Liberty below 1.28 V, so the slow corner is ss_n40C_1v28 while the sampling gates are simulated at transistor level at 1.25 V.

| Setting | Value |
|---|---|
| Slow corner | sky130_fd_sc_hd__ss_n40C_1v28 |
| Fast corner | sky130_fd_sc_hd__ff_n40C_1v56 |
| Synthesis | slang front end, SYNTH_ARGS = -noabc |
| Core utilisation | 25% (die about 60 um by 60 um) |
| Port buffers | sky130_fd_sc_hd__buf_2 |
| Setup and hold repair margin | 0.1 ns |

The routed block has 89 logic cells besides its tap and filler cells, among them 16 flip-flops (sky130_fd_sc_hd__dfrtn_1), four clock tree cells and ten buffers from the repair steps.

## Constraints

Every register is clocked on the falling edge of clk, and the channels' gates use the following rising edge, so each output has the low half period less its budget.

| Port | Constraint |
|---|---|
| clk | 25 ns (40 MHz), driven by sky130_fd_sc_hd__clkbuf_4, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| en, bias_ok, speed | Asynchronous, driven by sky130_fd_sc_hd__buf_2. A 10 ns bound (set_max_delay -ignore_clock_latency) with no hold or removal check |
| sel_a, sel_b, run_a, run_b, valid | 5 ns output budget before the rising edge, 0 ns hold, 5 fF load |

en and bias_ok reset every register at once. After release the sequence waits two cycles for the synchroniser, so the release needs no clock relation. speed has its own two flip-flops.

## Figures

The timing step loads one corner's Liberty at a time, with the routed database, the SDC, propagated clocks, the flow's final SPEF and a derate of 0.95 early and 1.05 late on cells and nets. It stops on any check_setup finding. setup_slack_ns and hold_slack_ns are the worst over both corners, and include the recovery checks and the bound on the asynchronous inputs.

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| ss_n40C_1v28 | 0.961 | 1.684 |
| ff_n40C_1v56 | 4.564 | 0.214 |

The worst setup path runs from sel_a's register to the sel_a port at the slow corner, where a flip-flop's clock-to-output delay alone is about 2.9 ns. The worst hold path is the synchroniser (wake_meta to awake) at the fast corner.

violations counts the entries that the detailed router's own checker (drt::check_drc) reports on the final database, 6_final.odb, after filler insertion. The run also logs the router's count at the end of routing.

Note that the parasitics come from the flow's OpenRCX extraction (the platform's rcx_patterns.rules, one nominal RC corner), not from min and max RC at the fast and slow corners. The flow's power report is taken at its first corner, ss_n40C_1v28, and so gives far less leakage than a hot corner would. No figure of the project adds the flip-flops' leakage yet.
