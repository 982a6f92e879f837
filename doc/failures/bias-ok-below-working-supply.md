# bias_ok below the working supply

The three detectors behind bias_ok (current, diode pair, switch replica) all fire once the bias can run, near 1.04 to 1.07 V at tt, ss_hot and ff_hot. The held value still moves with the supply well above that, because the OTA's hold gain rises with headroom. On the 10 us supply ramp with en high, valid followed about 600 ns later, and the first valid sample was 0.33% off its settled value at tt and 2.23% at ff_hot (wake at tt and ff_hot, 20 MS/s). The samples of that run give the supply above which the held value stays within 0.1% of its value at the corner's own supply: 1.27 V at tt and 1.43 V at ff_hot.

Fix: a fourth condition, a comparator between 0.57 vdda (a poly divider with about 20 mV of hysteresis) and the gate drop of a long lvt NMOS at a copy of the core current, which moves by under 1% over the corners and 0 to 70 C. bias_ok now rises at 1.20 to 1.21 V on the 1 ms ramp at every corner, and the first valid sample after the 10 us ramp is 0.058% off at tt (startup_slow at every corner, and the ramp case of the wake bench at tt). No threshold below the 1.25 V minimum supply can cover ff_hot with this OTA, so that corner stays open until the hold gain rises.

The old detectors also let bias_ok pulse high for about 20 ns at tt after en and after the 0.1 us ramp, before the switch replica had settled (startup at tt now counts the edges of each case, and reads 3 and 3 on the old cell). The supply detector settles after the replica at tt, and the same count reads 1 in every case at every corner.

The crossed corners later showed that this reference follows the poly resistor corner, which the locked corners never cross against the transistors. The detector was replaced by a bandgap comparison (bias-ok-crossed-passives.md).
