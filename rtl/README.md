# Controller

The controller (rtl/controller.sv) sequences wake-up. It runs inside the ngspice transient as an Icarus model through d_cosim, wrapped by `controller_cosim` in cells/controller.spice. `make build/rtl/controller.vvp` compiles the model that the wrapper loads, and every deck that includes the wrapper needs it built first.

| Pin | Direction | Function |
|---|---|---|
| clk | input | Gated sampling clock, 40 MHz in 40 MS/s mode and 20 MHz in 20 MS/s mode |
| en | input | Low resets the controller and drops valid at once |
| bias_ok | input | Low holds the controller in reset, so a supply ramp with en high waits for the bias |
| speed | input | High is 40 MS/s on both channels, low is 20 MS/s on channel A |
| sel_a, sel_b | output | Channel select, changed on the falling edge of clk |
| run_a, run_b | output | Channel enable. An idle channel has its track switches and S1 closed and sees no clock edge |
| valid | output | High once the outputs can be used |

Every register is clocked on the falling edge of clk, so sel and run change only while clk is low and the falling clock edge, never sel, ends a track. The reset is asserted at once while en and bias_ok are not both high, and is released through two flip-flops. speed goes through its own two flip-flops, and only that copy is read. On the first edge after the reset is released, and on every edge at which the copy of speed changes, the sequence starts again with run and valid low.

| Count | 40 MS/s | 20 MS/s | Time |
|---|---|---|---|
| Start to run | 4 cycles | 2 cycles | 100 ns (`RUN_DELAY_NS`) |
| Run to valid | 16 cycles | 8 cycles | 400 ns (`VALID_DELAY_NS`) |

The counts are the delays divided by the clock periods and rounded up. `VALID_DELAY_NS` is to be set to the measured ss_cold settling plus at least 100 ns, and the testbench keeps its own copy of the counts, which must be changed with it. From the rise of en and bias_ok to run takes the two reset flip-flops, one start edge and the run count (7 falling edges in 40 MS/s mode).

In 40 MS/s mode channel A takes the first track after run, and the channels then alternate every cycle. In 20 MS/s mode run_a and sel_a are high and channel B stays idle. valid rises only on a falling edge that hands the next track to channel A, so the first falling edge after valid rises always samples channel A. An odd valid count in 40 MS/s mode is therefore extended by one cycle.

## Co-simulation wrapper

`controller_cosim` (ports vdd vss clk en bias_ok speed sel_a sel_b run_a run_b valid) has adc_bridge inputs with their threshold at vdd/2, the d_cosim instance, dac_bridge outputs at the corner's vdd and a kit buf_2 on each output. The bridges are referred to ground, so vss must be the ground node. Bridge delays are 10 ps in and 100 ps rise and fall out, and the d_cosim output delay is 300 ps, which stands for the flip-flops' clock-to-output time and keeps sel behind the clock edge at the phase generators. The digital model draws no supply current, so the simulated supply current and power, power-down included, leave out the flip-flops' leakage. The datasheet adds an estimate from the kit's fast Liberty (`make datasheet`, section "Flip-flop leakage in power-down"), which needs the routed netlist of `make flow`.

## Logic testbench

`make logic-bench` compiles rtl/tb_controller.sv with the RTL and runs it. The testbench holds its own cycle-level model of the controller and compares every output just after each clock edge and just after every input change. It starts as a supply ramp does (en high, bias_ok low, clock stopped) and counts unknown outputs there. It then wakes in both speeds, drops en and bias_ok, steps speed at 41 offsets across one clock period in both directions, and runs 3000 random steps of en, bias_ok and speed from a fixed seed. It also checks that the first falling edge after each rise of valid ends a track of channel A. It prints `mismatches` and `unknown_outputs`, which the rows logic_bench and logic_reset hold at zero, and exits non-zero only if it cannot be compiled or does not finish.

| Run | mismatches | unknown_outputs |
|---|---|---|
| clean tree | 0 | 0 |
| tests/faults/controller_short_valid.patch | 11284 | 0 |
