# Start-up took 335 to 395 ns at tt

With long, wide core devices (L = 2 to 4 um) and 1 uA in the cascode bias diode, vbn, vbp and vcn carried 1 to 3 pF each and the sinks settled to 1% in 335 ns after en and 394 ns after the 0.1 us ramp (startup at tt).

Fix: shorter mirrors (L = 1 to 2 um), 4 uA in the vcn diode and smaller copies on vbp. The same bench now gives 107 ns at tt and 153 ns at ss_cold.
