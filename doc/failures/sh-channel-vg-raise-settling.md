# Higher Vg cost settling at the slow corners

A second pass raised Vg from 0.185 to 0.22 of vdd, with CM-injection capacitors from each virtual ground to phi2, to give the OTA's NMOS output cascode headroom at the reset level. The reset-level gain rose by 6 to 8 dB at three corners (loop bench), but the whole-circuit settle bench with the new phase generator read 0.128% at ss_hot and 0.208% at ss_cold, against 0.091% and 0.117% with the first-pass channel, and the hold CM stayed 74 to 121 mV off vdd/2.

Cause: the higher Vg lifts every virtual-ground and output level in reset, which leaves less headroom for the PMOS output side at 1.25 V, so the reset slows down at ss.

Fix: the change was reverted, since the settling row binds and the reset-level gain is a budget. The gain and hold-CM rows stay open (runs/attempts).
