# Controller registers stay unknown when the clock is stopped at start

The logic testbench starts as a supply ramp does, with en high, bias_ok low
and the clock stopped. The first cut derived the reset with a continuous
assignment (`assign hold = !(en && bias_ok)`). Icarus settled that net to 1
at time zero before the `always_ff` blocks were waiting on it, so they never
saw the rising edge of hold, and with no clock edge during reset every
register stayed x. `make logic-bench` printed `mismatches = 711` and
`unknown_outputs = 710`.

The fix computes hold in `always_comb`, which the language runs once at time
zero after every other process has started, so the asynchronous reset takes
effect at once. The outputs are also gated by hold. The same testbench then
printed `mismatches = 0` and `unknown_outputs = 0`, and a d_cosim deck that
raises bias_ok together with the first clock edge shows every output at 0 V
before run.
