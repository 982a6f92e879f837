# Drawn channel leaked through its bias cut in power-down

With the extracted channel in the whole circuit, powerdown at ff_hot read 5.84 uA against 5 uA, where the schematic had read 4.44 uA (`signoff sim signoff/sampler.toml powerdown --corner ff_hot`). Splitting the supply current by block in a copy of that run gave 2.67 uA for each channel against 1.98 uA on the schematic, and a DC operating point of one channel in its power-down state put 0.91 uA through the bias cut. The cut (xibn, xibp) had vbp pulled to vdd on one side and the ib pin pulled to vss on the other, so the off lvt devices saw the whole supply. The drawn fingers of xibp are 4 um wide, and the narrow-width terms of the kit's lvt model give them a lower threshold than the schematic's single 8 um device, which is why the schematic had shown less. The output cascodes (xqp, xqn) leak the rest for the same reason, 0.64 uA a side.

Fix: the ib pin is pulled up instead of down in power-down (xibd is now a pfet_01v8 with its gate on run), so the cut has no voltage across it. powerdown at ff_hot then read 3.96 uA with no floating node (same command). The cascode leakage is still there (doc/failures/sh-channel-idle-leakage.md).
