# Constant-gm core: current moved 40%/V with vdd

Without cascodes the core current rose by about 8% from 1.25 to 1.45 V (dc sweep of the first bias_gen draft at tt). The drains of n2 and p2 follow vdd, and the core's positive feedback amplifies their channel-length modulation, so on a 10 us ramp ib only came within 1% at 98% of the final supply.

Fix: a PMOS cascode on p2 (gate on vbp), an NMOS cascode on n2 and on both output sinks, biased from a small diode (vcn). The same sweep now moves ib by 2.7% from 1.25 to 1.45 V at tt.
