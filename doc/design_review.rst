Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working concrete cases
through it at the worst corners. A second review of the plan added S1 and S2, and S3 was found
while building the benches. Each row gives the
failing case, its severity, the fix, and the test or run that covers it; "not yet" names the step
of the order of work that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The settle reference steps in every hold too, so an amplifier with 1.2 mV of error reads
       0.48 mV and passes.
     - blocks settling
     - Reference run of the same deck with every stimulus paused for 150 ns inside each of the four
       measured holds (first a reference with ck slowed tenfold, replaced for CI time, see R18).
     - ``tests/test_settling.py`` (an unsettled reference shows 40 % of the error),
       ``tests/test_records.py`` (the paused reference is read at its own edges); settle bench at
       every corner.
   * - R2
     - S3 as a transmission gate near vcm at ss_cold measures kilo-ohms, a pole near the crossing.
     - blocks pm_hold
     - S3 bootstrapped, at most 150 ohm at vcm +/- 0.3 V at ss_cold.
     - Loop bench prints ``s3_ohm`` (1 A probe into the held channel's input plate) at every corner.
   * - R3
     - Summing nodes and cmc float in hold, so ``.op`` sets them by gmin and the loop is analysed
       around a wrong point.
     - blocks pm_hold, pm_cm, sndr
     - Floating nodes held at their transient levels, through 1 Gohm (see S3).
     - Loop bench prints ``op_dist_mv``, the distance of the outputs' operating point from the
       transient; row ``loop_op`` (at most 5 mV) in ``signoff/dipsha.toml``, open.
   * - R4
     - With gain difference and skew at their limits the interleaving image is -62.6 dBc, so the
       SFDR stretch row can never pass.
     - stretch row void
     - SFDR from a second model run carrying the worst recorded mismatch run.
     - Model bench at ss_hot: its second 8192-sample record carries the gain difference and
       trimmed skew of the mismatch run in ``runs/mc.csv`` with the largest image (sample 11,
       0.0031 % and 4.96 ps) and prints ``sfdr_db`` (66.72 dBc in the CI run of e677d12); a
       missing or garbled record fails the bench (``tests/test_modelbench.py``).
   * - R5
     - 2 mV sigma of offset difference fails a 30-seed set 8 % of the time.
     - degrades offset_diff
     - Sigma at most 1.5 mV, input-pair devices of 46 um2.
     - Match bench, 30 fixed seeds at ss_cold.
   * - R6
     - A single CMFB refresh set kicks only channel X's hold, a systematic gain difference.
     - degrades gain_diff
     - Two refresh sets, one swapped onto the outputs at every ck rising edge.
     - Match bench gain difference; the CMFB has two sets (``xschem/dipsha_cmfb.sch``).
   * - R7
     - The trim step had no lower bound, so a 15 ps skew could stay above 6 ps.
     - degrades skew_trim
     - Step 9 to 12 ps at ss_cold, bypass at most R/8.
     - Match bench prints ``trim_step_x_ps`` and ``trim_step_y_ps`` in every sample, measured at
       S2's gate in the same transient as the record, where the step is 1.4 times the step at the
       clock generator's output.
   * - R8
     - A bootstrapped gate at vin + vdd cannot keep every terminal pair within vdd.
     - reliability
     - Vgs, Vgd and Vds at most vdd; gate to bulk above vdd only while inverted.
     - Sine bench prints ``vstress_v`` over every sampler device with a terminal on a bootstrapped
       node, judged by the project's row ``vstress_margin`` (still open, ``signoff/pending``). The
       1.5 Vpp run at ff_cold (``make crossings``, ``runs/crossings.txt``, 2026-12-21T14:09Z)
       reads 2.43 V (margin -0.45 V) at 78.2 dB, and the settle run with 0.75 V steps recovers to
       0.166 mV.
   * - R9
     - The windows left 15.1 ns of hold, not 15.5 ns.
     - degrades settling
     - Windows of 0.2 to 0.35 ns, 15.2 ns booked, beta times GBW at least 120 MHz.
     - Settle bench at every corner.
   * - R10
     - Whole-circuit transients near the CI aim.
     - degrades CI
     - 20 ps maximum step, trimmed record only where needed, logic only where it acts; later a
       50 ps step where the figures agree (F12).
     - ``.ci/run`` prints its wall time; ``make step`` records the 20 ps and 50 ps figures.
   * - R11
     - The noise line misstated its basis.
     - cosmetic
     - 0.3 mV total with Cc at least 0.5 pF.
     - Model bench at every corner: ``.noise`` of the hold in the loop deck, with its floating
       nodes at their transient levels, plus the sampling 2kT/(βCs) with β from the same deck.
       The estimate is 0.477 mV at tt, 0.410 mV at ss_cold and 0.513 mV at ss_hot (``make sndr``
       of 2026-12-22T01:17Z; at ff_cold the noise analysis finds no operating point), over the
       0.3 mV budget although Cc is 0.80 pF a side: the amplifier's channel noise integrated over
       its closed-loop band dominates (the folding sinks, the folding PMOS sources, the input
       pair and the NMOS cascodes, each pair 0.18 to 0.31 mV). The SNDR row misses by 0.12 dB
       as a result (56.88 dB, ``signoff/pending``).
   * - R12
     - PMOS input pairs cannot meet the offset budget, and standard PMOS has no headroom at ss_cold.
     - blocks offset_diff
     - NMOS pairs of 46 um2, vsum from a replica, S2 and S3 driven above vdd.
     - Match bench at ss_cold; loop bench prints ``tail_vds_v`` and ``steer_vds_v``; row
       ``tail_headroom`` (at least 0.25 V for the two together), open at ss_cold.
   * - R13
     - S3 passes the moving output, so a fixed boost overstresses it or leaves no overdrive.
     - reliability or settling
     - S3 bootstrapped from the output side.
     - ``vstress_v`` in the sine bench; ``s3_ohm`` in the loop bench.
   * - R14
     - A plain driver cannot hold S2's boosted gate, and the boost lengthens the skew path.
     - degrades skew
     - Cascoded pull-down in the edge path, identical for X and Y.
     - Match bench skew at ss_cold; ``vstress_v``.
   * - S1
     - The held value was read ahead of a load switch with no resistance limit: at 1 kohm and
       1.5 pF the next stage's capacitors are still about 2 mV off when voutp has settled, and the
       amplifier is judged on a lighter load.
     - blocks settling
     - Load switch of 80 um low-threshold devices, 120 ohm at ss_cold. Each bank samples on its
       bottom plates, which open 100 ps before its top switches, and every held value is read
       across the 1.5 pF capacitors as the bottom plates open. A read after the switches had
       opened, with the capacitors grounded, was tried first: in a schematic run at tt (with a
       stand-in for the clock generator) it carried the switches' own channel charge as a gain
       error of about 10 %, which is the next stage's error, not the SHA's.
     - ``bench/include/nextstage.sp``; every bench reads its held values from the banks; row
       ``load_switch`` (at most 150 ohm) from the loop bench's probe.
   * - S2
     - Banks discharged to vcm make only half the 1.2 V step, so slewing is 1.8 ns shorter than
       for a next stage that is not reset and the error reads 3.8 times low.
     - blocks settling
     - In the settle bench each bank is precharged to the other channel's held level, in the run
       at speed and in the slowed reference.
     - Settle bench (``prelx``, ``prely``).
   * - S3
     - Found while building the loop bench: a node held through 1 Tohm moves by up to 0.5 V,
       because its junction leakage (about 0.5 pA) flows through the pin. The summing nodes sat
       at 0.53 V against 1.06 V in the transient, S3's bootstrapped gate discharged, and the
       loop was analysed open.
     - blocks pm_hold, pm_cm
     - Pins of 1 Gohm, a corner near 100 Hz with Cs, a decade below the 1 kHz start of the
       sweep; the bootstrapped gates and their capacitors' top plates are pinned too.
     - Loop bench: ``op_dist_mv`` and ``s3_ohm`` at every corner.

Review of the first cut
-----------------------

The first whole circuit on schematic transistors was read as netlists and waveforms, with short
runs at one corner to find the cause of each open row, and the changed plan was read once more by
a reviewer who had no part in it (R15 to R18). "Not yet" means the second step of the order of
work (corners and mismatch closed).

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Reset stops every phase, so cmc leaks to 0.08 V and the outputs to 1.57 V at ss_hot, S2's
       boost capacitors never charge, and the common mode needs about 20 periods after release.
     - blocks pm_hold, pm_cm, settling at ss_hot
     - Every phase keeps running in reset; release loads the divider.
     - The clock generator's unit bench (``bench/unit/dipsha_clkgen.sp``) shows the phases
       toggling in reset and X taking the first sample after release at every corner; the startup
       bench at every corner and the loop bench at ss_hot.
   * - F2
     - vbref is pulled 0.2 V by each CMFB refresh and takes 400 ns to return.
     - degrades settling, pm_cm
     - Replica at about 40 uA with 1 pF, refresh capacitors of about 150 fF.
     - Done in ``dipsha_bias`` and ``dipsha_cmfb``; startup and settle at every corner.
   * - F3
     - The next-stage banks' 20 um bottom switches leave a 1.9 ns time constant, 2 mV of the
       3.3 mV settling error at ss_cold.
     - blocks settling
     - Bottom switches as strong as the top ones.
     - Transmission gates of 80 um a device in ``bench/include/nextstage.sp``; settle at ss_cold
       (0.445 mV with only this change, schematic).
   * - F4
     - The tail and its steering switch keep 0.227 V at ss_cold and 0.20 V at ss_hot.
     - degrades settling
     - vsum about 60 mV higher.
     - The vsum replica resistor went from 13 to 17.9 kohm; row ``tail_headroom`` (loop bench,
       every corner).
   * - F5
     - S3's turn-off cascode sees 2.06 V at tt and 2.18 V at ff_cold.
     - reliability
     - S3's turn-off sequenced.
     - The plate is released through a transmission gate before a delayed pull-down acts, and a
       keeper holds the cascode midpoint; the cascode is no longer the worst device. Row
       ``vstress_margin`` (sine bench, every corner) stays open: S3's gate-to-drain voltage at
       its turn-on, with the gate at the output plus vdd and the plate still at the sampled
       input, reaches vdd plus the step between them.
   * - F6
     - The trim step at S2's gate is 8.1 ps at tt and 12.1 ps at ss_cold.
     - degrades skew_trim
     - Fixed RC with a switched capacitor bank ahead of a mid-threshold inverter.
     - The match bench prints both steps in every sample (10.1 ps at tt, 10.3 and 10.5 ps at
       ss_cold without mismatch).
   * - F7
     - hx falls only 22 to 40 ps before hy rises, so the two S3 switches can overlap.
     - degrades settling, gain_diff
     - At least 0.1 ns between one S3 opening and the other closing.
     - A second slave latch drives f_b at the same depth as f; the clock generator's unit bench
       prints the gap at every corner (0.17 ns at ff_cold to 0.42 ns at ss_hot).
   * - F8
     - tck = 16.6667 ns puts 31.00006 cycles in the 64-sample record, and the 1e-3 cycle
       tolerance accepts records whose leakage caps SNDR at 55 dB.
     - degrades func
     - tck exactly 1/60 MHz in every bench, tolerance 1e-6 cycles.
     - ``tests/test_records.py`` (a record with the rounded clock fails); every bench.
   * - F9
     - The loop bench rounds its pinned pairs to 6 digits and voids its run where a crossing is
       missing.
     - degrades loop_op, hides pm_hold
     - Each pinned pair's difference as its own parameter; a failing figure instead of a void run.
     - The crossing is found on the vectors and a missing one prints -1000 deg. The pinned
       differences alone still left the outputs tens of mV off, since the transient's tolerance
       on the summing nodes is multiplied by the open-loop gain; the held channel's summing nodes
       and cmc now get the DC equivalent of their capacitors through 1 GH. Row ``loop_op``. At
       ff, 1.62 V, 105 C (``make crossings``) the 1 Gohm pins of the boost capacitors' top plates
       lost about a volt to n-well leakage (15.5 deg, S3 at 19.3 kohm); the top plates now get the
       same DC equivalent from their bottom plates (64.7 deg, 184 ohm there).
   * - F10
     - The startup record ends too early and can pass a drifting circuit.
     - degrades startup
     - Final value from a tail that drifts less than 0.1 LSB over 16 samples.
     - ``dipsha/post.py`` (``settled_from``); ``tests/test_match.py`` has a 20 mV tail with a
       1 us time constant, which must fail.
   * - F11
     - 11 of 20 deliberate changes to the extractors left every test passing.
     - degrades every extracted figure
     - A known-answer test that each such change fails.
     - ``tests/``: a dropped spectrum bin 1 or 30, the settle record compared with
       itself, the read instant moved by 50 ps, a coherence tolerance of 0.3 cycles, X and Y
       swapped in the match fit, skew_trim reporting the trimmed skew only, the slow record read
       with the fast run's timing and start-up timed from the start of the ramp now fail a test.
       The trim step's sign is computed in the match deck, which no test runs; a reversed sign
       gives a negative step, which the bench rejects (``test_trim_that_does_not_delay_fails``).
   * - F12
     - CI takes 88 minutes (32,000 core-seconds), and single 16-minute runs pass signoff's
       30-minute time-out on a loaded machine.
     - blocks landing
     - 16-sample match record with both trim steps in the same transient, a paused settle
       reference, a monitor of the bootstrapped switches only, a 50 ps maximum step.
     - ``.ci/run`` prints its wall time: 2591 s on a fresh clone of 199020f, 4781 s on bab5b33
       once the circuit grew (clock generator of 208 transistors, transmission-gate bank switches,
       extracted core: about 20,600 core-seconds), then 3459 s on 1cb9a35 and 3093 s on d7efb5f
       with the planted fault aimed at the loop bench and the loop bench at 50 ps; still over the
       45 minute bound, and listed as ``ci-time`` in ``signoff/pending`` with the simulator
       settings tried (``doc/failures.md``, CI time). ``make step`` (``runs/step.txt``) compares
       every bench at 20 ps and 50 ps at tt and ss_cold. The README lists each bench's CPU time.
   * - F13
     - The sine at ss_cold reads 67.1 dB with 80 um bank bottom switches, limited by the sampler's
       third harmonic at -67.3 dBc.
     - degrades func margin
     - S1's tracking at ss_cold.
     - The sampler's unit bench reads -87 dBc of third harmonic at ss_cold, the whole circuit
       about -67 dBc; the sine row at ss_cold holds with 10 dB of margin. Tying S1's bulk to its
       plate and sequencing its turn-off did not help the whole circuit and were not kept
       (``doc/failures.md``).
   * - R15
     - A record that starts 1 LSB off moves the 16-sample fit by up to 5.8 ps and 0.1 %.
     - degrades gain_diff, skew, skew_trim
     - Records start at the sixteenth sample after release or later, where a DC run is within
       0.05 LSB.
     - Every record starts at the sixteenth sample after one warm-up period; ``make settlepoint``
       records where a DC record of that timing stays within 0.05 LSB at each corner
       (``runs/settlepoint.txt``).
   * - R16
     - skew_trim as first worded reads 8.5 ps for an untrimmed 2 ps with a 10.5 ps step.
     - blocks skew_trim
     - skew_trim = min(\|k\|, \|\|k\| - s\|), s the step of the early channel.
     - ``tests/test_match.py`` (the 2 ps case, and unequal steps in both orders).
   * - R17
     - Release while X tracks makes a runt on S2x and can close S3x while S3y holds.
     - degrades the release sequence
     - The pending load disables X's sampling gate ahead of that edge.
     - The clock generator's unit bench releases reset 2.05 ns before a falling edge while X
       tracks, at every corner: no runt on S2x and no S3x closing while S3y holds.
   * - R18
     - 30 minutes at 6.1 busy cores holds about 11,000 core-seconds, and a paused reference of
       every hold costs 55 % of the tenfold one.
     - degrades CI
     - Budget at 6.1 cores; pause only the four measured holds.
     - ``.ci/run`` prints its wall time; the README's table of CPU seconds a bench adds up to
       about 20,600 core-seconds, of which the 30 mismatch runs are 10,900.
   * - D1
     - The datasheet gave one trim step, 10 ps at tt, from S2's gate; at the sampling instant the
       channels' steps differ.
     - misleads trim choice
     - Each channel's step measured with its pin high.
     - Datasheet text only; no bench measures it.
