# Power-down testbench never ran the channels before its first case

The powerdown testbench held en high from the operating point, let the clock and a full-scale sine run, and dropped en at 0.6 us for the clock-running case. The waveforms of that run (tt, `signoff sim signoff/sampler.toml powerdown --corner tt`) show run_a and sel_a at 0 V and phi1e_a high for the whole first 0.6 us, so the first case powered down an enabled but idle sampler, not a working one. The figures of that case (0.23 uA, no floating node at tt) were still read and passed.

Cause: the controller stayed in reset until en changed. en and bias_ok were already high in the operating point, and the Icarus model behind d_cosim evidently kept its inputs low until an input moved after time zero. A settle testbench tried with en high from the start showed the same (valid never rose). The second case was not affected, because en rises again before it.

Fix: en now rises at 20 ns, as in the other whole-circuit testbenches, and falls at 0.46 us once both channels run. The powerdown measurement also fails unless run_a and run_b are high at some point before each power-down window, so an idle start can no longer pass unnoticed. With this testbench the clock-running case reads 0.50 uA at tt, with no floating node, on the kit cells' extracted views.

The same holds for any testbench that wants to skip the bias start-up by starting with en high: the controller never leaves reset. The whole-circuit testbenches that need valid therefore still raise en after time zero.
