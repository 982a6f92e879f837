# Idle leakage of the channel at ff_hot

An idle transient of the channel at ff_hot (run low, phases at their idle levels, bias_gen disabled) drew 1.28 uA per channel. Almost all of it, 0.56 uA per side, is the lvt PMOS output cascode, which sees VGS = 0 with vdd across it because the output is pulled to vss. Every node of the channel was within 50 mV of a rail, except the internal node of the input res_high_po model, which divides the input as R does.

A standard-threshold cascode was tried and needs about 1.1 V of source-gate voltage at 150 uA, which leaves the top source no headroom. A 1 um cascode cut the leakage but took the ff_hot reset margin to 57.8 degrees. This is still open. The likely fix is the one bias_gen uses, an hvt header on the OTA's PMOS side that is off when idle, at the cost of some 20 mV of headroom.
