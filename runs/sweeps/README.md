# Long sweeps

CI stays near 30 minutes, so it runs each row once at its own corners with its own samples. The sweeps below go further and are run by hand as make targets, outside CI. Each writes its run folders under build/sweeps/ (not committed) and its figures as CSV files in this folder, which a datasheet generator can read. Every CSV starts with a comment line that names the command that wrote it.

| Target | What it runs | CSV |
|---|---|---|
| `make sweep-offset` | the offset bench (row offset_mismatch) at tt with 300 fixed-seed mismatch samples, on the configuration as CI runs it (extracted channel) | offset300.csv, offset300_histogram.csv |
| `make sweep-sndr` | the model's SNDR and SFDR at 39 input frequencies from 1.0 to 19.9 MHz, from the channels saved by every model run under SWEEP_MODEL_RUNS | sndr_scan.csv, sndr_scan_schematic.csv (SWEEP_SNDR_CSV) |
| `make sweep-schematic` | every bench that carries a row, at every corner, with each row's own samples, on the schematic | schematic_rows.csv, schematic_figures.csv, schematic_runs.csv |

## Running

```
taskset -c 2-4 make sweep-offset
taskset -c 2-4 make sweep-schematic
taskset -c 2-4 make sweep-sndr SWEEP_MODEL_RUNS=build/signoff/sampler/spec/model
```

`signoff sim` runs as many simulations at once as the process may use cores (its `-j` defaults to the affinity), so the taskset list sets how many run together. runs/sweeps/sweeps.py does the running and the CSV files. Its subcommands `offset-csv`, `schematic-csv` and `markdown` rewrite the CSV files and the row table from the last runs without simulating.

### sweep-offset

`signoff sim signoff/sampler.toml offset --corner tt --samples 300 --out build/sweeps/offset300`. The seeds are signoff's own for samples 1 to 300, so the first 30 are the samples that CI runs. The summary takes difference_mv, the channel-to-channel offset difference of the held value that the offset bench prints, from each sample's post.log. It gives the mean, the sample sigma, the mean plus and minus three sigma, the sample farthest from zero, and a histogram of 12 equal bins between the least and greatest sample.

### sweep-sndr

Every model run writes channels.json beside its figures, holding the fitted channels A and B, the noise sigma and the noise seed (model/saved.py). `python3 -m model.scan` reads every run folder under the folders that it is given, rebuilds the 4096-sample record with model/record.py for each input frequency, and measures SNDR and SFDR with the same noise draw as the run. The input frequencies are the prime cycle counts nearest to every 0.5 MHz from 1 MHz, the record's own 919 cycles (8.975 MHz) and 2039 cycles (19.912 MHz, the largest prime below fs/2). Runs named CORNER_sample_N are grouped by corner into mean, sigma and mean minus three sigma, and a plain run (CORNER) is listed alone. A run folder without a readable channels.json stops the scan.

The default, build/signoff/sampler/spec/model, holds every corner and mismatch sample of the last sign-off run. At 919 cycles the scan gives exactly the sndr_db and sfdr_db that the model bench printed for the same run.

### sweep-schematic

For each bench that a row of signoff/sampler.toml or signoff/sampler.limits.toml names, except logic and flow (commands that simulate no corner and have no schematic): `signoff sim signoff/sampler.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot --schematic -j N --out build/sweeps/schematic/BENCH`. Benches with mismatch samples run last, fewest samples first (model, then offset), so that a sweep cut short still holds every plain bench. Note that `--corner` replaces each row's own corners, so a row that the specification sets at one corner (power at tt, wake_up at ss_cold, powerdown_current at ff_hot) is also simulated and judged at the other three, and a sampled row draws its samples at all four corners.

schematic_rows.csv holds every row figure from signoff's spec/values.csv with signoff's verdict on the row over all four corners (row_status), and own_corner marks the corners that the row itself names. schematic_figures.csv holds every figure that each bench printed, one line a corner (or the mean, sigma, least and greatest over a corner's samples). schematic_runs.csv gives each bench's exit code, run count, CPU and wall time and the commit.

## Results

Each target was run once on this branch, on cores 2 to 4 of the build machine, on 2026-12-20 from 14:45 UTC. The sweeps ran on commits 48bad65 to 7bdaf60, which differ only in runs/sweeps/, model/scan.py and their tests. Every cell, bench and configuration that was simulated is that of c7c1b6e. The offset and schematic sweeps ran at the same time on the same three cores, so their wall times are about twice what they would be alone. CPU time is that of `signoff sim` with all its children.

### sweep-offset: offset_mismatch with 300 samples

`taskset -c 2-4 make sweep-offset` on commit 48bad65, 14:45 to 16:37 UTC: 300 runs in 183.6 CPU minutes (36.7 s a sample) and 111 minutes of wall time. All 300 runs finished. signoff judged the row missed, as it does with 30 samples.

| Figure | Value (mV) |
|---|---|
| mean | -0.075 |
| sigma | 3.88 |
| mean minus 3 sigma | -11.72 (missed, limit -1.5) |
| mean plus 3 sigma | 11.57 (missed, limit 1.5) |
| worst sample (tt_sample_296) | 11.25 |
| least sample | -9.95 |

The first 30 samples are those of CI and give exactly its -11.77 to 12.43 mV. With 100, 200 and 300 samples the sigma is 3.94, 3.89 and 3.88 mV, so the 30-sample figure was close and the row misses by a factor of about eight either way. 93 of the 300 samples (31%) lie within ±1.5 mV.

| From (mV) | To (mV) | Samples |
|---|---|---|
| -9.95 | -8.18 | 7 |
| -8.18 | -6.42 | 4 |
| -6.42 | -4.65 | 22 |
| -4.65 | -2.88 | 40 |
| -2.88 | -1.12 | 47 |
| -1.12 | 0.65 | 60 |
| 0.65 | 2.42 | 42 |
| 2.42 | 4.18 | 35 |
| 4.18 | 5.95 | 18 |
| 5.95 | 7.72 | 18 |
| 7.72 | 9.48 | 3 |
| 9.48 | 11.25 | 4 |

signoff words its verdict "missed on the schematic" here although the channel is the extracted one, and bias_gen, which has no layout, is its schematic. That is how the configuration of kind models names its netlists.

### sweep-sndr: model SNDR and SFDR against frequency

sndr_scan.csv now comes from every model run of the clean-clone CI run on commit b3fe050 (the run on 40110dd gave the same file) (`make sweep-sndr` with build/signoff/sampler linked to that run's folder, 2026-12-20, 44 runs, about a minute of CPU). At every one of the 39 frequencies from 1.006 to 19.912 MHz the worst corner is ff_hot, with SNDR at mean minus three sigma between 25.36 and 25.48 dB and SFDR between 20.7 and 21.1 dB, so both stay missed (limits 48 and 55 dB at 9 MHz) and are flat with frequency. At 919 cycles the scan gives the sign-off's own 25.46 dB. The datasheet shows a subset of the table.

An earlier scan, on two mismatch samples at tt made to develop the code (`signoff sim signoff/sampler.toml model --corner tt --samples 2 --out build/sweeps/model_try` on commit c7c1b6e), read 41.3 dB SNDR and 28.7 dB SFDR at mean minus three sigma, equally flat. sndr_scan_schematic.csv holds the scan of the schematic sweep's model runs at tt (ten samples, 38.0 dB).

### sweep-schematic: every row's bench on the schematic

Before the sweep, settle at tt alone took 220 s of CPU on the schematic (`taskset -c 2 signoff sim signoff/sampler.toml settle --corner tt --schematic -j 1`), close to the 203 to 210 s of the extracted channel in the crossed-corner runs. Scaling the other benches by their analysis times in the last sign-off gave about 150 CPU minutes for the plain benches at four corners, 60 for offset's 120 samples and 60 for model's 44 runs. Together with the 300-sample offset sweep that was more than three cores could give by 17:00 UTC, and wake then took 25.6 minutes of analysis at tt on the schematic, against 4.4 minutes on the extracted channel in the last sign-off. The sweep was therefore cut short, as listed below.

`taskset -c 2-4 make sweep-schematic` was started at 14:45 UTC on commit 48bad65. It ran sample40, sample20, settle and wake. At 16:22 it was stopped during wake_ramp, and the rest was started by hand in an order that fitted the remaining time:

```
taskset -c 2-4 python3 runs/sweeps/sweeps.py schematic --cores 2 --bench feedthrough --bench loop --bench startup --bench startup_slow --bench vr_loop
taskset -c 2-4 nice -n 5 python3 runs/sweeps/sweeps.py schematic --cores 2 --bench powerdown
taskset -c 2-4 signoff sim signoff/sampler.toml wake --corner ss_cold --schematic -j 1 --out build/sweeps/schematic/wake.ss_cold
taskset -c 2-4 python3 runs/sweeps/sweeps.py schematic --cores 1 --bench wake_ramp --corner tt
taskset -c 2-4 nice -n 5 python3 runs/sweeps/sweeps.py schematic --cores 1 --bench wake_ramp --corner CORNER   # ss_cold, ss_hot, ff_hot
taskset -c 2-4 nice -n 5 python3 runs/sweeps/sweeps.py schematic --cores 2 --bench model --corner tt
```

`python3 runs/sweeps/sweeps.py schematic-csv` then wrote the CSV files and `markdown` the table below.

#### What ran and what did not

| Bench | Corners | CPU (s) | Wall (s) | Commit | Outcome |
|---|---|---|---|---|---|
| sample40 | all four | 1968 | 1708 | 48bad65 | ran |
| sample20 | all four | 987 | 780 | ba50833 | ran |
| settle | all four | 876 | 713 | 12bf655 | ran |
| wake | all four | 3318 | 2567 | 8de1d48 | ss_cold failed, stopped by signoff at the bench's 40-minute limit |
| wake | ss_cold again | 1897 | 2219 | 0f0d204 | ran |
| wake_ramp | all four | | | 0f0d204 | stopped by hand after one minute, to make room |
| wake_ramp | each corner alone | 239 to 265 each | 276 to 364 | 3b08cb2 | ran |
| powerdown | all four | 768 | 1171 | 0f0d204 | ran |
| feedthrough | all four | 156 | 187 | 0f0d204 | ran |
| loop | all four | 204 | 222 | 0f0d204 | ran |
| startup | all four | 141 | 227 | 0f0d204 | ran |
| startup_slow | all four | 23 | 63 | 3b08cb2 | ran |
| vr_loop | all four | 90 | 256 | 3b08cb2 | ran |
| model | tt, plain and 10 samples | 1180 | 641 | 7bdaf60 | ran |
| model | ss_cold, ss_hot, ff_hot | | | | not run, no time left |
| offset | all four, 30 samples each | | | | not run, no time left |

The wake run at ss_cold failed because it ran on about half a core, beside the offset sweep, and its wall time reached the bench's 40-minute limit after 19 minutes of CPU. It was run again alone on one core and finished in 31.6 CPU minutes and 37 minutes of wall time, which leaves little margin under that limit even on a free core. The commit column is the branch's head when each run started. The schematic runs took about 210 CPU minutes in all, and the model at the other three corners (about 60 CPU minutes) and offset with 120 samples (about 75) did not fit before 17:00 UTC. Run them with `taskset -c 2-4 python3 runs/sweeps/sweeps.py schematic --bench model --bench offset`.

#### Rows

Each cell is the row's figure at that corner. A figure in parentheses is at a corner that the row itself does not name, because `--corner` runs every row at all four, and "missed" marks a figure outside the row's limit. The last column is signoff's verdict over all four corners, so a row such as power reads missed there only because of a corner outside its own (4.18 mW at ff_hot, against 2.76 mW at its own tt).

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | signoff, all four corners |
|---|---|---|---|---|---|---|---|
| power | at most 3.5 | mW | 2.759 | (1.95) | (2.395) | (4.18 missed) | missed on the schematic |
| function_typical | at least 48 | dB | 70.87 | (72.77) | (63.68) | (55.06) | met on the schematic |
| function | at least 48 | dB | 70.87 | 72.77 | 63.68 | 55.06 | met on the schematic |
| hold_common_mode | at most 25 | mV | 83.92 missed | 120 missed | 94.32 missed | 29.62 missed | missed on the schematic |
| extra_track_pulses_a | at most 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| extra_track_pulses_b | at most 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| valid_marks_channel_a | at least 1 |  | 1 | 1 | 1 | 1 | met on the schematic |
| function_single_channel | at least 48 | dB | 70.97 | 73.77 | 63.87 | 55.04 | met on the schematic |
| idle_channel_edges | at most 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| hold_common_mode_single | at most 25 | mV | 76.84 missed | 92.91 missed | 82.83 missed | 33.4 missed | missed on the schematic |
| settling | at most 0.1 | % | 0.05087 | 0.01008 | 0.01422 | 0.03813 | met on the schematic |
| wake_up | at most 1000 | ns |  | 500.2 |  |  | met on the schematic |
| wake_up_fast | at most 300 | ns |  | 500.2 missed |  |  | missed on the schematic |
| valid_after_settling | at most 0.1 | % |  | 0.0001177 |  |  | met on the schematic |
| valid_margin_enable | at least 100 | ns |  | 299.6 |  |  | met on the schematic |
| valid_margin_ramp | at least 100 | ns | 350 | 299.5 | 299.7 | 350.1 | met on the schematic |
| valid_after_fast_ramp | at most 0.1 | % | 0.0002766 | 4.358e-05 | 7.801e-05 | 0.0003456 | met on the schematic |
| powerdown_current | at most 5 | uA | (0.2233) | (0.179) | (0.2238) | 2.808 | met on the schematic |
| powerdown_floating | at most 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| feedthrough | at most -40 | dB | -86.54 | -83.16 | -79.68 | -90.82 | met on the schematic |
| ota_stability | at least 60 | deg | 71.93 | 76.24 | 76.54 | 62.93 | met on the schematic |
| cmfb_stability | at least 45 | deg | 59.77 | 54.29 | 73.13 | 70.55 | met on the schematic |
| hold_gain | at least 60 | dB | 45.19 missed | 45.59 missed | 42.99 missed | 41.64 missed | missed on the schematic |
| reset_gain | at least 40 | dB | 31.99 missed | 32.61 missed | 25.61 missed | 30.83 missed | missed on the schematic |
| bias_startup | at most 400 | ns | 114.5 | 178.6 | 152.8 | 100 | met on the schematic |
| bias_ok_single_edge | at least 1, at most 1 |  | 1 | 1 | 1 | 1 | met on the schematic |
| vr_buffer_stability | at least 45 | deg | 78.83 | 78.66 | 78.77 | 82.72 | met on the schematic |
| sndr | at least 48 | dB | 38.03 to 52.49 missed |  |  |  | missed on the schematic |
| sfdr | at least 55 | dB | 29.48 to 74.46 missed |  |  |  | missed on the schematic |
| model_agreement | at most 0.3 | mV | 0.02604 |  |  |  | met on the schematic |

signoff writes no row figure for a bench whose row could not be measured at one corner, so the wake rows above hold the ss_cold rerun alone. The first wake run's figures at the other corners are in schematic_figures.csv:

| Corner | time_ns (wake_up, its own corner ss_cold) | valid_error_pct (valid_after_settling, at most 0.1) | en_margin_ns (valid_margin_enable, at least 100) |
|---|---|---|---|
| tt | 323.7 | 0.048 | 350.0 |
| ss_cold (rerun) | 500.2 | 0.00012 | 299.6 |
| ss_hot | 449.5 | 0.00018 | 299.8 |
| ff_hot | 248.3 | 0.709 missed | 350.1 |

valid_after_settling misses at ff_hot after the 10 us supply ramp (0.71%), as it does on the extracted channel in CI (1.54%). wake_up_fast, a stretch row, misses at 500 ns against 300 ns. hold_gain, reset_gain, hold_common_mode and hold_common_mode_single miss at every corner on the schematic as they do in CI. power misses only at ff_hot, which is not its own corner.

The model bench on the schematic at tt (`python3 runs/sweeps/sweeps.py schematic --cores 2 --bench model --corner tt`) gives an SNDR of 45.3 dB on average over its ten samples with a sigma of 2.4 dB, hence 38.0 dB at mean minus three sigma (missed, limit 48). Its scan against frequency is in sndr_scan_schematic.csv (`make sweep-sndr SWEEP_MODEL_RUNS=build/sweeps/schematic/model.tt/spec/model SWEEP_SNDR_CSV=runs/sweeps/sndr_scan_schematic.csv`). As with the extracted run, it is flat: the mean minus three sigma of the SNDR stays between 38.00 and 38.05 dB from 1.0 to 19.9 MHz, and that of the SFDR between 27.5 and 30.7 dB (missed, limit 55).

| Cycles | Input (MHz) | SNDR, no mismatch | SFDR, no mismatch | SNDR mean | SNDR sigma | SNDR mean - 3 sigma | SFDR mean | SFDR mean - 3 sigma |
|---|---|---|---|---|---|---|---|---|
| 103 | 1.006 | 47.7 (missed) | 72.4 | 45.3 | 2.4 | 38.0 (missed) | 52.1 | 28.9 (missed) |
| 919 | 8.975 | 47.7 (missed) | 72.4 | 45.3 | 2.4 | 38.0 (missed) | 52.0 | 29.5 (missed) |
| 1531 | 14.951 | 47.6 (missed) | 68.0 | 45.2 | 2.4 | 38.0 (missed) | 52.1 | 28.9 (missed) |
| 2039 | 19.912 | 47.7 (missed) | 71.1 | 45.2 | 2.4 | 38.0 (missed) | 51.9 | 29.6 (missed) |
