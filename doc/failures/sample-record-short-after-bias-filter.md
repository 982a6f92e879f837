# sample40 and sample20 records ended one sample short at ss_cold

After the supply detector was rebuilt with a filter on bias_ok, the first clean-clone CI run (commit bcc83d0) stopped sample40 and sample20 at ss_cold with "63 samples after valid, 64 needed" and "31 samples after valid, 32 needed". The filter delays bias_ok, and so valid, by about 75 ns (valid at 820 ns at ss_cold), and the records of 2.45 and 2.5 us had no room for that.

Fix: both records run 100 ns longer (2.55 and 2.6 us). sample40 at ss_cold then read 70.9 dB with all 64 samples (`signoff sim signoff/sampler.toml sample40 --corner ss_cold`), and the next clean-clone run (a090687) measured every corner.
