# settling, attempt 1: first cut

Run: `signoff sim signoff/sampler.toml settle --corner ss_hot` on the first whole-circuit netlist (first-cut OTA and CMFB, first-cut phase_gen).

| Figure | tt | ss_hot |
|---|---|---|
| error_pct | 0.0075 | 0.121 |
| hold_error_pct | 0.0068 | 0.027 |
| memory_error_pct | 0.0006 | 0.149 |

The row misses at ss_hot. The hold settles (0.027%), but the reset does not finish within the track: the phase generator leaves 11.5 ns of the 12.5 ns half period for phi1e at ss_hot, and the OTA reset time constant is about 1.1 ns, so a residue stays on C2 and enters the next held value. The two errors partly cancel in error_pct, since they have opposite signs.

Next: a phase generator with a shorter non-overlap and interlock, so the reset gets nearly the whole half period, and a second OTA pass.
