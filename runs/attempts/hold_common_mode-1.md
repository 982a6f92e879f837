# hold_common_mode, attempts 1 and 2

Attempt 1 (first pass, whole circuit): sample40 hold_cm_error_mv 86 (tt), 116 (ss_cold), 96 (ss_hot), 22 (ff_hot). The hold CM is 3 Vg - Vr + Vin,cm plus three times the virtual grounds' error from Vg, and the CMFB's fast path has a gain of only about 2 (what the CM phase margin allows), so the virtual grounds sit 20 to 50 mV off Vg.

Attempt 2 (second pass, channel bench): a slow integrating trim held the virtual grounds within 4 mV of Vg in the loop bench, but in the channel transient it averaged the CM steps at each phase start and broke settling (0.12 to 0.49%), so it was not adopted (doc/failures/sh-cmfb-slow-trim.md). With the Vg raise the hold CM error was still 74 to 121 mV.
