# offset_mismatch, attempt 2: what leaks, and a candidate fix

The analysis was run on scratch copies of the offset bench at tt (first-pass channel cells). A device group's mismatch was switched off by giving its devices a very large mult, since the kit divides each mismatch term by sqrt(mult); signoff's .spiceinit must be in the run folder for the draws to repeat.

Each channel's held value follows its own reset level (the OTA offset, 7.0 mV sigma over 60 channels) with a slope of 0.28 and a correlation of 0.93. On sample 3 (6.72 mV of difference) the OTA alone gave 5.00 mV, of which its flipped-voltage-follower diodes (xda/xdb) gave 3.91 mV. Switches, MIM capacitors, R, S1, the CMFB, phase_gen and bias_gen each gave 0.3 mV or less.

With mismatch off and 5 mV in series with one OTA input, the held value moved 1.36 mV: 0.34 mV through the loop gain (as the plan's formula predicts), 0.40 mV through the CMFB refresh capacitors (emptied in reset and laid across the sense capacitors in hold, so they take Cr times the offset from the virtual grounds every hold), 0.21 mV from reset-switch charge injection that follows the offset, and about 0.4 mV of other charge.

Candidate fix: swap the refresh phases of sh_cmfb so the capacitors are emptied in hold and share charge in reset, driven by phi1e so they leave the virtual grounds while the reset loop still holds them. On the same 30 samples: 0.58 mV mean, 2.46 mV sigma (3 sigma from -6.8 to +7.9 mV), so the row still misses. It was measured on the first-pass channel only, before the bias change of the settling fix, and it takes 1 to 1.5 degrees of CM phase margin in reset. It was not applied, because its combination with the settling fix could not be checked at every corner in this pass.

What the row needs: about 0.5 mV sigma of difference, so the OTA offset itself must come down (the follower diodes and their mirror copies, larger devices without losing the reset phase margin; doubling them gave 1.64 mV sigma but 42.7 degrees of DM margin in reset at ff_hot) as well as its leak into the held value (reset gain, reset-switch injection, the refresh capacitors). A third attempt would do both.
