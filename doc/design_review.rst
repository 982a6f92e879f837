Design review
=============

Rows DR1 to DR13 are the faults that the design review of the plan found by
reading and hand calculation before any circuit was drawn. Rows R1 to R4 are
the cases of a second reading of the plan against the specification, and
RV1 to RV10 those of the review of the first whole circuit. Each row gives
the failing case, how bad it is, what the design does about it, and the run
that shows the fix. Rows L1 to L5 come from drawing the channel and running
the whole circuit on it, rows C1 and C2 from running each block at the
crossed corners, rows M1 to M3 from building the model and the
datasheet, and rows C3 and C4 from mismatch on a slow supply ramp and
from holds that see the other channel's track. The last column says what that run shows today. In rows DR1
to RV10 and L3, "today" means the clean-clone CI run on commit f8aad44, in
which every block of signoff/sampler.toml was a schematic and the kit cells
came from their extracted layouts. Rows L1, L4, L5, C1 to C4 and M1 to M3 give the
later run that they name. The README's results table gives every row on the
extracted channel next to the schematic figures.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run, and what it shows today
   * - DR1
     - critical
     - 40 MS/s reset at ss_hot. The two C2 between the virtual grounds count
       twice to a differential step, so the OTA drives about 2.75 pF per side
       in reset. At 150 µA the slewing takes most of the 12 ns track, and the
       residue left on C2 enters the next held value three times. A final
       value taken from a longer hold of the same sample carries the same
       residue and hides it.
     - OTA sized for 2.5 mS at ss_hot and at least 250 µA of net output
       current per side. The settle bench compares the first held value
       after a full-scale step with the same channel's fifth sample, held
       with the clock stopped until it no longer moves.
     - settle at every corner (row settling), sample40 at every corner.
       Today the first sample after the step is within 0.038% of the settled value at every corner (worst ff_hot). The first cut read 0.12% at ss_hot and 0.2% at ss_cold, which took a longer track in phase_gen and a third more OTA current (doc/failures/sh-ota-reset-memory.md).
   * - DR2
     - major
     - Offset at tt and ss_cold. In reset the output sits at Vg, where a
       cascoded NMOS sink has little headroom and the gain falls to 20 to
       30 dB. The held offset is 3 Vos (1/(1 + A_reset) - 1/A_hold).
     - At least 40 dB of DC gain at the reset level as well as 60 dB in hold.
     - loop prints both DC gains at every corner, offset runs 30 mismatch
       samples at tt (row offset_mismatch). Today the DC gain is 41.6 to 45.6 dB in hold and 25.6 to 32.5 dB at the reset level, both missed and pending, and offset_mismatch misses at -9.52 to 8.50 mV (3 sigma, see RV1). The offset leaks four times more than the formula predicts (runs/attempts/offset_mismatch-2.md).
   * - DR3
     - critical
     - Power-down with S1 open leaves every vx at the input common mode
       through R, four nodes far from a rail.
     - An idle channel closes S1 with its φ1 switches, so vx sits within
       10 mV of ground. The datasheet gives the power-down input load.
     - powerdown at every corner, clock running with a full-scale sine and
       clock stopped with the input at its common mode. Every node of the
       project's own cells is checked, not a hand-made list. Today no node is more than 50 mV from a rail at any corner in either case. The first run found the channels' ib pins and one bias cascode node floating, then pulled down (doc/failures/powerdown-floating-bias-nodes.md). The ib pins are now pulled up instead, so that the bias cut leaks nothing (row L5).
   * - DR4
     - critical
     - Supply ramp with en high. A controller reset only by en starts with
       unknown registers, or counts from the first clock edge while the bias
       is still down.
     - The controller is held in reset, asserted at once and released
       through two flip-flops, while en and bias_ok are not both high.
       bias_ok also needs enough supply for the switches and the OTA (see
       R4 below).
     - wake with supply ramps of 0.1 and 10 µs (row valid_after_settling),
       startup with the same ramps (row bias_startup), and the logic
       bench's reset test with en high and bias_ok low (row logic_reset).
       Today logic_reset reads 0, bias_startup is at most 153 ns, and the first valid sample after a 0.1 us ramp is within 0.001%. After the 10 us ramp it misses at ff_hot only (0.868%, see RV3).
   * - DR5
     - major
     - Power-down with the clock running at ff_hot. An ungated clock tree
       switches about 2 µA, and a clock stopped before en falls must not
       stop the power-down.
     - The kit clock gate at the clk pin, gated by the buffered en, and an
       asynchronous controller reset.
     - powerdown at ff_hot with the clock running and with it stopped
       before en falls (row powerdown_current). The controller's own
       flip-flops are not simulated (d_cosim draws nothing). Today 4.44 uA at ff_hot, the worse of the two cases. The first powerdown bench
       powered down a sampler whose channels had never run (the controller
       stayed in reset from the operating point), which is fixed
       (doc/failures/powerdown-idle-before-first-case.md).
   * - DR6
     - major
     - 20 MS/s mode. Pull-downs on channel B's references ground the shared
       Vr and Vg, and channel A's hold CM falls. Separately, 7 µA of switched
       charge through a weak Vr tap moves the hold CM.
     - Series switches cut each channel's references before its pull-downs
       act. Vr comes from a source of at most 1 kΩ.
     - sample20 prints the shared Vr and Vg and channel A's hold CM,
       sample40 prints the hold CM of both channels. Vr and Vg are printed at every corner in both modes (doc/datasheet.md), and neither falls in 20 MS/s mode. The hold CM misses its own 25 mV row (121.5 mV at ss_cold at worst), from the CMFB, not from the references (RV4).
   * - DR7
     - major
     - Wake at ss_cold. Valid at a fixed time can come before the first good
       sample when the bias is slow.
     - run is released with the controller's reset, which waits for
       bias_ok. N_valid is the measured ss_cold settling plus at least
       100 ns.
     - wake prints valid time minus settling time for each wake-up (figure
       wake.valid_margin_ns), and a planted logic fault that shortens
       N_valid must be caught. Today the margin is at least 299.35 ns after a 0.1 us ramp and 299.30 ns after en (both at ss_cold), and the planted logic fault is caught.
   * - DR8
     - major
     - 40 MS/s. If sel changed on the rising clock edge, the channel entering
       hold would see a short φ1 pulse and lose its held charge.
     - sel changes on the falling edge and reaches the NAND gates after the
       clock edge.
     - sample40 counts extra φ1 pulses of each channel over the record (must
       be zero) and prints the sampling skew. Today no extra pulse at any corner, and sample40 prints the nominal skew at every corner (doc/datasheet.md).
   * - DR9
     - major
     - SNDR with mismatch. (Rs + R + R_on) C1 turns R mismatch into skew,
       and the gating cells add more. The model had no sampling instant.
     - R at least 2 µm wide, and the sampling edge through nand2_4 and
       inv_4.
     - The model holds a sampling delay per channel, taken from a
       full-scale ramp through R and the real phase_gen, and the row
       sampling_skew holds its difference within the 30 ps budget at the
       four corners without mismatch. The planted fault
       phase_b_clock_pair.patch (an inverter pair in channel B's clock)
       must fail it (row M1). In the clean-clone CI run on commit b3fe050 the
       nominal skew is -8.3 to 5.0 ps, and the fault is caught.
   * - DR10
     - minor
     - Noise at 70 C. Reset-phase OTA noise enters the held value three
       times, nine in power, so the budget gives about 50.5 dB.
     - The model's noise term is nine times the reset-phase output noise
       plus the hold-phase noise plus 2kT/C1, each from .noise, reported
       as an estimate.
     - The model bench runs the noise deck at every corner and sample. In
       the clean-clone CI run on commit b3fe050 the estimate is about 1.1 mV rms
       a held value at tt, 97% of it the OTA's own (row M2), and the row
       sndr misses (pending, three attempts recorded).
   * - DR11
     - minor
     - A speed edge near a clock edge, sampled by several flip-flops, can
       skip the restart.
     - speed passes through two flip-flops once, and every decision uses
       that copy.
     - The logic bench steps speed at every offset across one clock period
       (row logic_bench). Today logic_bench reads 0 mismatches.
   * - DR12
     - minor
     - CI time. About 280 CPU minutes of benches, and faults aimed at long
       benches rerun many of them.
     - offset and feedthrough run the channels, phase generators and bias
       without the controller. The circuit fault is aimed at feedthrough.
     - CI prints the analysis time of each bench, its total and the longest
       run. Settle, feedthrough and powerdown were shortened and the
       whole-circuit decks use KLU. Today a whole run of .ci/run takes about
       25 minutes on 8 cores with 164.4 minutes of analysis time, and the
       longest run (wake at ff_hot) 8.9 minutes. On a machine shared with
       other simulations an earlier run printed 210.9 and 13.4 minutes, so
       the 10-minute aim for one run holds only on an unloaded machine.
   * - DR13
     - minor
     - Power-down at 1.45 V with a bridge whose high level is fixed at
       1.35 V leaves PMOS of the kit cells partly on.
     - Every bridge level follows the corner's vdd, and every bridge and
       gate delay is set.
     - powerdown at ff_hot (row powerdown_current). Today 4.44 uA at ff_hot.
   * - R1
     - major
     - The settle bench could not see incomplete hold settling. Every hold
       starts afresh from reset and lasts the same time, so a slow hold makes
       both the first sample and a reference taken four samples later short
       by the same amount, and the comparison reads zero.
     - The clock stops during the later sample's hold, and the value at the
       end of that long hold is the final value. The bench also prints the
       hold error and the reset memory on their own.
     - settle (row settling, figures hold_error_pct and memory_error_pct).
       Today the first sample is within 0.038% of the settled value at every corner (ff_hot worst), and settle prints the hold error and the reset memory alone (doc/datasheet.md). The first cut showed the two with opposite signs, which the old comparison would have hidden in part.
   * - R2
     - major
     - The model has no static nonlinearity, so a third harmonic from OTA
       gain variation over the swing would be missed by both the transistor
       record (which has no noise or mismatch) and the model.
     - The model must carry static nonlinearity coefficients per channel,
       fitted to transistor held values at several input levels at the same
       corner and mismatch draw.
     - Not built yet (the model), in the pending list. sample40 prints the
       transistor SFDR at every corner meanwhile.
   * - R3
     - major
     - The next stage gets only clk and valid and cannot tell which cycle
       belongs to channel A, since the sequence starts from an asynchronous
       reset release.
     - valid rises on the falling clock edge at which sel switches to
       channel A, so the first falling clock edge after valid always
       samples channel A. The port table says so.
     - The logic bench checks the rule against its reference model, and
       sample40 prints first_valid_is_a. Today the logic bench and sample40 at every corner agree (first_valid_is_a is 1). An early measurement that took the first sample after valid in time, not by clock edge, read channel B, since valid rises a little after the same edge that ends B's track.
   * - R4
     - major
     - On a slow supply ramp with en high, a current detector raises
       bias_ok near 1.0 V at ss_cold, long before the switches and the OTA
       can work, and valid follows.
     - bias_ok also needs a headroom replica to pass, so it stays low until
       the supply is usable.
     - startup and its slow-ramp case print the supply at which bias_ok
       rises. See RV3, which replaced this with a supply detector.
   * - RV1
     - critical
     - offset_mismatch read 8.48 mV at three sigma over 30 samples at tt.
       The held value followed each channel's reset level with a slope of
       0.27 (finite gain at the reset level, and capacitance that joins a
       virtual ground only in hold), and a further 0.69 mV per channel
       differed between reset and hold.
     - Not fixed in the landed channel. A third attempt (a new OTA output
       stage, C3 = 1.5 C1 with Vg at 0.231 vdd, the CMFB refresh off the
       virtual grounds before the reset ends) cut the figure to 3.31 mV
       with a reset-level sigma of 2.25 mV, but lost loop margin and CM
       settling, so it was not adopted (runs/attempts/offset_mismatch-3.md,
       which holds its cells and a device-by-device split).
     - offset (30 samples, tt), which now prints each channel's reset level
       beside its held value. Today -9.52 to 8.50 mV on the landed channel,
       missed and pending after three recorded attempts.
   * - RV2
     - major
     - At ff_hot the hold gain falls from 43.7 dB at zero swing to 41.6 dB
       at +-0.2 V, with xqp in triode, which fits sample40 reading 55 dB at
       ff_hot against 71 dB at tt.
     - Not fixed in the landed channel. The third OTA reached 55 to 59 dB in
       hold and 41 to 55 dB at the reset level (runs/attempts/hold_gain-3.md),
       not adopted for the reasons of RV1.
     - loop prints the hold gain at 0, +-0.1 and +-0.2 V of swing
       (hold_gain_*_v_db), sample40 the SNDR at every corner. Today 41.6 dB
       at ff_hot (own row hold_gain, pending), and sample40 reads 55.2 dB at
       ff_hot, so the 60 dB aim is missed there.
   * - RV3
     - major
     - bias_ok rose at 1.04 to 1.07 V, below the 1.25 V minimum supply, so
       the first valid sample after a 10 us ramp was 2.23% off at ff_hot.
     - A fourth bias_ok condition, a supply detector: 0.57 vdda from a poly
       divider against the gate drop of an lvt NMOS at a copy of the core
       current, with about 20 mV of hysteresis
       (doc/failures/bias-ok-below-working-supply.md). That detector missed
       at the crossed corners and was replaced (row C1).
     - startup prints the bias_ok supply on both ramps and startup_slow on
       the 1 ms ramp, at every corner; wake (row valid_after_settling) holds
       the 10 us ramp. Today bias_ok rises at 1.21 to 1.23 V on the 10 us
       ramp and once on every ramp, and the first valid sample after the
       ramp is 0.058% off at tt but 0.867% at ff_hot, where the held value
       moves with the supply up to about 1.43 V. The row stays pending on
       the OTA's hold gain (RV2).
   * - RV4
     - minor
     - The virtual grounds sit 20 to 40 mV off Vg, so the hold CM misses
       its own 25 mV row and the reset level is low.
     - Not fixed. The third attempt's CMFB refresh change moved the charge
       but not the CM loop gain, and its OTA could not settle the CM within
       the reset (doc/failures/sh-ota-cm-slew.md).
     - sample40 and sample20 (own rows hold_common_mode and
       hold_common_mode_single). Today 121.5 and 93.3 mV at ss_cold, pending.
   * - RV5
     - major
     - pytest passed after each of seven edits to the measurements (the
       settle final value from a normal-length hold, min for max in the
       power-down worst case, a 1e3 unit factor, the hold CM of channel A
       only, idle edges on phi1 alone, a swapped wake-margin sign, the settle
       reset level read 2 ns late).
     - Known-answer tests on synthetic waveforms for settle, powerdown,
       sample20, held_at and the wake margin, worst-case picks in both
       orders, and missing or garbled inputs that must fail
       (tests/test_post_figures.py).
     - pytest. Each edit below was applied alone to a copy of sampler/ and
       tests/ at this revision and pytest run there, by hand and not gated.
       Caught: the settle final value from a normal-length hold; min for max
       in the power-down current and, separately, in its floating-node
       count; the power-down current scaled by 1e3; the hold CM error of
       channel A only; idle edges counted on phi1 alone; the wake margin's
       sign swapped; the reset level read 2 ns after the sampling instant.
       Missed: none. The offset bench's new reset-level figure was tried the
       same way (the reset read after the sampling instant, and a 1e6
       factor), and both edits were caught.
   * - RV6
     - major
     - The Vr buffer (two-stage Miller, unity gain, 8 pF and the switched
       C1 charge) had no stability run.
     - No change to the buffer was needed.
     - vr_loop breaks the loop at the buffer's sense input with the real
       top-level wiring and both channels' switched C1 (own row
       vr_buffer_stability, at least 45 deg). Today 78.7 deg at worst
       (ss_cold).
   * - RV7
     - major
     - sampler/datasheet.py read run.log only, so every figure that a post
       script printed was missing from doc/datasheet.md.
     - The generator reads run.log, post.log and the command logs, names the
       netlist of every figure, and fails on a bench with no figures or a
       line it cannot read (tests/test_datasheet.py).
     - make datasheet on the CI run's build folder wrote doc/datasheet.md.
   * - RV8
     - minor
     - The kit logic cells on the sampling path were simulated from the
       kit's SPICE, which has no junction areas.
     - Every kit cell that the sampler uses is simulated from its extracted
       layout (parasitics = "c" in signoff/sampler.toml), and phase_gen is
       included by the decks so that its cells resolve to those views.
     - phases at every corner and settle at ss_cold, before and after. The
       sampling delay grew by 115 ps at tt and 292 ps at ss_cold and the
       track time shrank by 0.08 ns at most, and settle at ss_cold moved
       from 0.0104% to 0.0088% (runs on the kit-cell rework, recorded in
       cells/README.md).
   * - RV9
     - minor
     - The docs claimed a run "on this revision" after the measurement code
       had changed, "at least 300 ns" where the run gave 299.5 ns, review
       figures with no record, and a flip-flop leakage term that nothing
       adds.
     - Every figure in README.md and this table names its run, the margin
       is quoted as run, and rtl/README.md and flow/README.md say that no
       figure adds the flip-flops' leakage.
     - Reading README.md, doc/, rtl/README.md and flow/README.md against the
       CI run's build folder.
   * - RV10
     - major
     - make sim stopped with "Error 1" on a clean clone, because signoff sim
       exits 1 when a project row misses, and wrote no plot.
     - sampler/simulate.py runs the bench, prints every figure, names each
       missed row on a MISSED line, and fails only when a simulation, a log
       or a waveform fails (tests/test_simulate.py).
     - One make sim on a clean clone with an empty HOME: exit 0, every
       figure printed, MISSED row hold_common_mode named, plot written.
   * - L1
     - major
     - The first drawn channel missed channel_settling on its extracted
       netlist at ss_cold (-0.212%) and ss_hot (-0.160%), with the hold CM
       0.18 V under the schematic's.
     - Every mirror is drawn in its reference's finger width, because the
       lvt models' current density depends on the finger width. The CMFB
       wiring was not the cause (doc/failures/sh-channel-layout-wiring.md).
     - signoff run signoff/channel.toml (row channel_settling, extracted),
       in the clean-clone CI run at commit b15b84b on the unit array of row
       L2: 0.022%, 0.048%, 0.019% and -0.050% at tt, ss_cold, ss_hot and
       ff_hot, and SIGNOFF PASS with DRC, LVS and the planted layout fault
       caught.
   * - L2
     - major
     - C1, C2 and C3 split into 0.25 pF units in a common-centroid core
       coupled the two halves through the array's routing, and the drawn
       channel missed channel_settling at ff_hot (-0.190%).
     - Each capacitor is two 11.03 um units, point-symmetric about the centre
       of a 4 by 3 core in a ring of 18 dummies. No wire runs under a unit,
       every unit's plates leave sideways into lanes of their own half, and
       vss lanes shield the ten capacitor nets from each other
       (doc/failures/sh-channel-unit-array-coupling.md).
     - signoff run signoff/channel.toml on the unit array: -0.049% to 0.047%
       over the four corners with SIGNOFF PASS (layout/README.md, run on
       54b6304). Coupling from any p net to any n net fell from 77.3 to
       28.8 fF.
   * - L3
     - major
     - powerdown's clock-running case powered down a sampler whose channels
       had never run, because en was high in the operating point and the
       controller stayed in reset.
     - en rises at 20 ns, and the measurement fails unless both channels ran
       before each case (doc/failures/powerdown-idle-before-first-case.md).
     - powerdown at every corner. Today 4.44 uA at ff_hot and no floating
       node at any corner.
   * - L4
     - major
     - With Magic's extraction of the channel in the whole circuit, one
       settle run took 1.7 times the schematic's CPU, which put the CI near
       270 CPU minutes and wake at ff_hot near 14 minutes.
     - layout/merge_fingers.py writes each device's fingers back as one
       instance with m and mult equal to the finger count, for the channel
       and for the kit logic cells, which hold about half of the whole
       circuit's transistors. wake's unused clock source no longer runs, and
       offset and wake_ramp solve with KLU (layout/README.md).
     - .ci/run on a clean clone at commit b15b84b: 170 ngspice runs and 119.7
       CPU minutes of analysis time, model included, the longest 5.5
       minutes (wake at ff_hot), in about 18 minutes of wall time on 8
       cores.
   * - L5
     - major
     - On the extracted channel the power-down current at ff_hot rose from
       4.44 to 5.84 uA, because the drawn fingers of the bias cut's lvt
       devices leak more than the schematic's single devices, and the cut
       had the whole supply across it.
     - The ib pin is pulled up behind the cut in power-down, so the cut has
       no voltage across it (doc/failures/sh-channel-bias-cut-leakage.md).
     - powerdown at every corner on the extracted channel, in the same run:
       3.99 uA at ff_hot and no floating node.
   * - C1
     - critical
     - At ss with low passives (ss_cold_lowrc, ss_hot_lowrc) the supply
       detector tripped at 1.28 to 1.30 V, so bias_ok never rose at 1.25 V
       and the sampler never started. At ff_hot with high passives it
       tripped at 1.13 V, and at fs_hot_hv bias_ok pulsed once at 0.77 V on
       the 10 us ramp. The detector's reference followed the constant-gm
       current, which follows the poly resistance, and the locked corners
       pair the slow transistors with high resistance only.
     - The detector compares vdd, less a PTAT drop of half the core current
       through unit copies of the core resistor, with 0.87 VBE of a pnp, a
       bandgap sum that neither the poly nor the MOS corner moves by more
       than a few percent. The reference drives the comparator's diode
       side, so that a comparator without tail current cannot read "good",
       and a short filter on the combined condition hides the few
       nanoseconds in which the switch replica flips after en
       (doc/failures/bias-ok-crossed-passives.md).
     - startup and startup_slow at all fifteen corners (locked and
       crossed), run by hand with `signoff sim runs/crossed/sampler.toml`
       on the mended cell: bias_ok rises at 1.196 to 1.242 V on the 10 us
       ramp and at 1.175 to 1.229 V on the 1 ms ramp, once on every ramp,
       and bias_startup is at most 168 ns (runs/crossed/README.md).
   * - C2
     - major
     - The drawn channel missed channel_settling at ff_hot_lv (0.139%) and
       fs_hot_hv (0.233%), because the output PMOS cascode xqp leaves
       saturation in hold at the fast corners with the least headroom.
     - Fixed by the redrawn channel of row L2 (common-centroid capacitor
       array), not by a change aimed at xqp. xqp's headroom is still the
       cause of the low hold gain (RV2).
     - make crossed (runs/crossed/README.md), outside CI, found the miss on
       commit 2a6fc98. The channel bench on the redrawn channel at all
       fifteen corners, on commit a76af8e, meets the row everywhere, at
       worst 0.091% at ss_cold_hv and -0.083% at ff_hot_lv.
   * - M1
     - major
     - The model took its sampling delays from a bench copy of the clock
       wiring (channel_pair), so a slip in the product's own wiring of one
       phase generator, such as a buffer pair on one branch, would never
       reach the model, and nothing bounded the nominal skew.
     - The two channels with their clock buffer, bias and phase generators
       are one product cell, sampler_core, which the top level and the
       channel-pair benches both instantiate. The row sampling_skew holds
       the model's delay difference within ±30 ps at the four corners, and
       the planted fault tests/faults/phase_b_clock_pair.patch puts two
       inverters in channel B's clock.
     - Clean-clone CI run on commit b3fe050: sampling_skew -8.3 to 5.0 ps, the
       fault caught (the model read -174 ps at tt and -397 ps at ss_cold
       on a patched copy, model/README.md).
   * - M2
     - major
     - The model's noise estimate is about 1.1 mV rms a held value at tt
       and 1.24 mV at ff_hot, which alone holds the SNDR near 48 dB, and
       the channel offset difference puts a tone at fs/2. sndr reads about
       30 dB at mean minus three sigma.
     - Not fixed. The OTA makes 97% of the noise, three quarters of it at
       its mirror input node. Three attempts (half the mirror gain, larger
       capacitors, larger mirrors) reached 41.6 dB at best on the schematic
       and none was adopted (runs/attempts/sndr-1.md to -3.md).
     - model at every corner with 10 samples, clean-clone CI run on commit
       b3fe050: sndr 25.5 dB at ff_hot and 34.7 dB at tt, pending.
   * - M3
     - major
     - On the 10 us supply ramp with en high, the first valid sample was
       1.54% off its settled value at ff_hot and 0.27% at tt, because
       bias_ok rose at about 1.2 V while the supply, and with it the OTA's
       gain, still rose.
     - A supply slew detector in bias_gen keeps bias_ok low while vdd rises
       faster than about 0.05 V/us, and is ignored once bias_ok is high.
       A ripple of a few mV should not trip it, because the diode node
       follows the ripple and the diode's average current stays at its
       leakage. That is reasoned, not simulated. wake and wake_ramp run longer to reach the later valid
       (doc/failures/valid-before-supply-ramp-ends.md).
     - wake and wake_ramp at every corner, clean-clone CI run on commit
       b3fe050: the first valid sample within 0.0008% after the 10 us ramp and
       0.0004% after the 0.1 us ramp, and startup and startup_slow at all
       fifteen crossed corners by hand (runs/crossed/README.md).
   * - C3
     - critical
     - bias_ok never rose in 4 of 20 samples on a 1 ms ramp to 1.25 V at
       ff and 70 C.
     - A 15-unit PTAT drop (doc/failures/bias-ok-level-mismatch.md).
     - supply_level on 26114c7 reads 1218 mV at three sigma (ff, 0 and 70 C).
   * - C4
     - major
     - At ff_hot the other channel's track kicked the shared Vg, moving every
       hold 0.120%.
     - One Vg ladder per channel (doc/failures/shared-vg-hold-settling.md).
     - settle on 26114c7, every hold after the step, reads 0.037% at ff_hot.
