# Channel offset far above the plan's estimate

The offset bench (30 mismatch samples at tt) gave 3.11 mV sigma of channel-to-channel difference on the first-pass channel, against about 0.5 mV needed for the +-1.5 mV row at three sigma.

Cause: the reset does store the OTA offset, but 0.28 of it still reaches the held value, four times the plan's 3 Vos (1/(1 + A_reset) - 1/A_hold). The CMFB refresh capacitors take Cr times the offset from the virtual grounds every hold, the reset switches' charge injection follows the offset, and the loop gain accounts for the rest. The offset itself (7 mV sigma) comes mostly from the OTA's flipped-voltage-follower diodes.

Fix: not done. A phase swap of the refresh capacitors cut the sigma to 2.46 mV on the same samples, and larger follower devices to 1.64 mV at the cost of the reset phase margin. runs/attempts/offset_mismatch-2.md has the numbers; the row stays open.
