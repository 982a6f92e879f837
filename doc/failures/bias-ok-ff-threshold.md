# bias_ok at 0.88 V at ff_hot

The diode-pair headroom detector (one PMOS diode plus one NMOS gate drop) tracks the slow corners well (1.17 V at ss_cold), but both drops shrink at ff_hot, and bias_ok rose at 0.88 V on the 1 ms ramp with ib at 50% of its final value (startup_slow at ff_hot). A channel switch with a 0.45 V channel has only about 0.1 V of overdrive there.

A second detector with a resistor drop in place of the diode did not help, because its drop grows with the core current and so reads good while the current is still rising (dc sweep at ff_hot, threshold non-monotonic).

Fix: a switch replica, an lvt NMOS with its source on vr and its gate on vdda, that must pass 1 uA. It sets the threshold at 1.04 V at ff_hot and 1.07 V at tt, while the diode pair still sets 1.17 V at ss_cold (startup_slow at every corner, one edge each).
