# bias_ok high at 0.6 V on a slow supply ramp

Both detectors first compared two copies of core currents (a PMOS copy against a long-channel source, and the headroom stack against a 70% NMOS copy). Below about 0.8 V every device is subthreshold, and ratios of subthreshold currents say nothing about the supply, so bias_ok rose at 0.60 V on the 10 us ramp and fell again at 0.9 V (startup at tt, bias_ok_vdd_mv = 601).

Fix: the current detector's pull-up is a resistor straight from vdd, which keeps x high until the core's NMOS side carries real current, and the headroom detector compares one PMOS diode plus one NMOS gate drop against vdd. The same bench now shows one edge on the 10 us ramp at every corner, at 1.07 V (tt) and 1.18 V (ss_cold).
