Design review
=============

This is the project's own table of the faults found in the plan before it was built, with the
fix we adopted and the test or run that covers each. Rows R1 to R10 come from the first review
of the plan, which worked its cases with short ngspice runs at tt and ss. Rows P1 to P4 come from
a second reading of the plan that simulated nothing. Rows Q1 to Q8 come from a fresh review of
the plan as changed by P1 to P4 (doc/plan_changes.rst), rows S1 to S5 from a review of the
release-2 work items, and rows F1 onwards from trying release 1 as a new user would. A test
named as covering a row exists in tests/; a part not built yet is named instead, and it stands
in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - sg13g2_dfrbp_1 at tt, falling data: at the saddle the slave drives Q low about 1.26 ns
       after the clock whatever the master does, so a 50% clock-to-Q saturates and the fitted
       tau misses unseen offsets by over 30%. The latches hold Q near 0.96 V at the saddle, above
       VDD/2, so a fail-side runt counts as a capture.
     - Capture is decided by the final state of the master pair. The resolution time is Q's last
       50% crossing, or the master pair's 80% separation plus the master-to-Q delay where Q
       saturates.
     - Where Q sits at the saddle is measured now for both release-1 cells at tt
       (tests/test_release1.py, reports/release1.md). tests/test_transient.py,
       test_two_timings_agree_where_both_are_defined, holds the slopes of Q's crossing and the
       pair's separation within 2% for each cell and edge of the CI sample where Q follows the
       master, and shows the pair timing used where it does not (reports/release2.md gives
       both). test_q_level_by_the_saddle holds the level at which Q times each edge, on both
       sides of each limit.
   * - R2
     - high
     - XN8 of sg13g2_dfrbp_1 at tt: PSP's cgg is 0.27 fF against 1.19 fF of gate capacitance by
       AC, and cdb is a transcapacitance, not the junction. Net4 read naively is 2.45 fF against
       13.6 fF, so tau_a would come out near 10 ps against about 60 ps.
     - Cgg = cgg + cgsol + cgdol, Cgs and Cgd likewise, Cdb is cjd. Node capacitance sums the
       full terminal capacitance matrix of every device, overlaps and junctions included.
     - Every device bench checks Cgg against the AC gate current and every release-1 run checks
       both storage nodes against an AC measurement with the other nets forced
       (characterise.py). tests/test_devices.py holds XN8's Cgg and net4's capacitance to AC
       within 5% and shows that the intrinsic terms alone miss. Our release-1 run at tt
       (reports/release1.md) gives 1.18 fF for XN8 and 14.1 fF for net4 with net5.
       tests/test_release2.py, test_matrix_without_junctions_or_overlaps_misses_the_growth,
       holds tau_b at the saddle of sg13g2_dfrbp_1 at tt to the linear growth within 2% and
       shows that the same matrix without the junctions gives 0.70 to 0.92 of the growth, and
       without the overlaps 0.1 to 0.5.
   * - R3
     - high
     - sg13g2_dlhq_1 at tt: from the closing edge, clock-to-Q moves with slope -1 because D passes
       the open latch, so a 10% push-out gives a setup near 200 ps against a metastable offset of
       88 ps. On the hold side a passing run has no Q edge.
     - A latch's setup is a 10% push-out of data-to-Q, its hold a Q glitch over 10% of VDD, and
       its fit starts where the local slope is within 10% of the deep slope.
     - The CI sample's library (reports/liberty.md): sg13g2_dlhq_1's setup at the first grid
       point is 95.8 ps on rising and 44.2 ps on falling data, and signoff's constraint
       simulation finds the cell working just above each of its sampled setups and holds and
       disturbed 30% short. constraints.py times the latch's setup by D to Q and its hold by the
       glitch; tests/test_constraints.py, test_glitch_just_inside_passes_and_just_past_fails.
   * - R4
     - medium
     - The library's time_unit is 1 ns and ps was declared only in a comment, so a user reads
       tau = 60 as 60 ns, and the planted T0 fault would be right by the file's own unit.
     - The attributes carry the unit in their names (metastability_tau_ps, metastability_t0_ps).
     - The fault t0_in_ns of signoff/ci.toml, caught by unseen_rise_sg13g2_dfrbp_1;
       tests/test_liberty.py, test_metastability_attributes_in_ps.
   * - R5
     - high
     - A failing-side run leaves its measurement undefined and ngspice still exits 0, so a strict
       runner errs on every bisection and a lax one lets a late capture, an aborted run or a bad
       bracket pass as a fail. At ss tau came out at 0.3 to 0.5 of the true value.
     - Three outcomes from always-defined values; a deck declares which measurements may be
       undefined, and only on a run judged a failed capture.
     - tests/test_spice.py: a capturing run with an undefined measurement fails, a failing run
       with a declared one passes, an undeclared or unresolved one fails. tests/test_transient.py:
       test_bracket_that_does_not_straddle_fails (both ends of sg13g2_dlhq_1's bracket capture,
       and the error names the cell, corner and edge), test_garbled_records_fail,
       test_stalled_bisection_is_killed and test_fit_stops_at_the_floor_and_at_1e4_brackets.
   * - R6
     - high
     - With ss missing or only tt built, the worst tau over corners falls to a faster corner and
       MTBF is overstated about 1.6e6 times at t_resolve 2 ns.
     - MTBF per corner, the smallest published, the bench fails unless all five corners are
       present, and CI's tt value is labelled as no sign-off figure.
     - Comes with the MTBF of release 3 (a corner missing must fail; the swap test in both
       orders).
   * - R7
     - medium
     - A second simulation of the MTBF's delay within 5% cannot see a factor of 2 in T0 once
       t_resolve passes 0.87 ns at tt.
     - Check the window, not the delay. P2 below moves the check to times a bisection can reach.
     - Comes with release 3 (the window run per corner, and a unit test of f_data).
   * - R8
     - high
     - ngspice 45 ignores OMP_NUM_THREADS and starts two threads, so two 1.5 s runs on two
       pinned cores took over 90 s.
     - Every deck sets num_threads=1 in its control block, and the runner refuses a deck that
       does not.
     - tests/test_spice.py: two decks side by side each use at most 1.2 times their wall time in
       CPU, and a deck without the setting is refused.
   * - R9
     - high
     - 3,360 constraint bisections make the full library about 90 minutes on 8 cores and the CI
       sample about 19.5 minutes on 2 cores, and dropping midpoints leaves a 4.3% error.
     - Each constraint bisection runs in one session from its neighbour's bracket with secant
       steps; midpoints where the second difference predicts more than 3%.
     - In the default run of the CI sample's library at bc8a913 (reports/liberty.md) its 176
       constraint points, one session a point from the neighbour's bracket, took 269 s and its
       delay, slew and capacitance benches 197 s, each bench on one core; .ci/run prints the
       liberty build's time.
   * - R10
     - medium
     - A stalled run had no time limit and would run on to the CI stop with no report.
     - A watchdog of twenty times the class median kills the run by process id and raises an
       error naming the deck.
     - tests/test_spice.py: a deck that hangs ends with the watchdog's error and leaves no
       process behind.

Second reading
--------------

Each case held for the plan as it stood. None of the parts involved is built, so each is
answered by a rule in doc/plan_changes.rst and a row in signoff/pending. P1 and P3 were also
run in their shortest form: each loop released from its saddle at tt, its regeneration time
constant taken from the growth of the separation (reports/loops.md, made by
``balancepoint loops``). The slave's tau is 92.6 ps against the master's 66.1 ps
in sg13g2_dfrbp_1, and 110.5 ps against 67.3 ps in sg13g2_dfrbp_2, so a master-only exponent
overstates the MTBF of the case's 5 ns clock 3.3e4 and 1.1e6 times. A load of 10 fF on every
output moves the master's tau of sg13g2_dlhq_1 from 63.5 ps to 55.5 ps and that of
sg13g2_dfrbp_1 from 66.1 ps to 64.9 ps, so the load changes tau itself as well as T0 (Q6).

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 42

   * - Id
     - Severity
     - Failing case
     - Fix
   * - P1
     - high
     - sg13g2_dfrbp_1 at tt with a 5 ns clock at 50% duty: after the falling edge a late Q
       resolves in the slave loop. With a slave tau of 80 ps against the master's 60 ps the last
       2.4 ns give 30 e-foldings, not 40, and the MTBF is overstated about 20,000 times while the
       unseen-offset check, which times only the master, passes.
     - Characterise the slave loop too, keep the falling edge in the benches, and use
       t_high/tau_master + (t_resolve - t_high)/tau_slave as the exponent.
   * - P2
     - high
     - At t_resolve near 4.9 ns the window is near 1e-45 s, far below the spacing of doubles at
       the offset, so the planned window check cannot run on any synchroniser with a useful
       MTBF, and a check that cannot run fails.
     - Check the window at 10 and 25 tau within 25%, carry it to t_resolve with a tau confirmed
       by the saddle eigenvalue, and publish the MTBF factor that tau's uncertainty gives.
   * - P3
     - medium
     - T0 contains the bench's output delay. A first flop that drives 120 ps more clock-to-Q has
       a window e^2 = 7.4 times larger at tau 60 ps, and the unseen-offset check, at the bench's
       own load, passes.
     - Publish the reference load and clock slew with T0 and subtract the clock-to-Q increase
       from t_resolve.
   * - P4
     - medium
     - Rising edge tau 60 ps, T0 1000 ps; falling edge tau 62 ps, T0 500 ps. Near 0.8 ns the
       rising window is larger and becomes the cell's pair, but at 5 ns the falling window is 7.3
       times the rising one.
     - MTBF reads both edges' pairs and uses the larger window at each corner's t_resolve.

The slave loop of P1 is now characterised by the hand estimate and the linearised cell
(reports/release2_ab.md). tests/test_release2.py holds the slave of sg13g2_dfrbp_1 at tt
(net5 and net2) to its own growth from the saddle within 2% at both loads
(test_saddle_tau_b_matches_the_linear_growth) and shows that it regenerates more slowly than
the master by both measures (test_slave_loop_is_its_own). The two-phase exponent and the
handover bench come with the transient method.

Review of the changed plan
--------------------------

A fresh review of the plan as changed by P1 to P4 worked these cases by hand from the plan, the
change, the kit netlist and the kit's tt clock-to-Q table. It ran no simulation. Q6 has since
been run (see the second reading above): the effect is 1.8% in sg13g2_dfrbp_1 and 13% in
sg13g2_dlhq_1 for 10 fF, and tau falls with load. The size of Q7 still needs a simulation. Each fix has been written into doc/plan_changes.rst, and each
part stands in signoff/pending until it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 42

   * - Id
     - Severity
     - Failing case
     - Fix
   * - Q1
     - high
     - sg13g2_dfrbp_1 at ss with a 5 ns clock: with the falling edge at 2.5 ns and a stop time of
       at least 4 ns, the master reopens to the new D before the outcome is read, so both bracket
       ends capture and the bisection cannot start at the corner that sets the MTBF.
     - The master's bench keeps the clock high; a separate handover bench classifies on the
       slave pair.
   * - Q2
     - high
     - At ss (tau near 120 ps) the bisection's deep end resolves after 2.5 ns, so the fit sees
       the slave's slope, or a blend (123.7 ps for a slave tau of 130 ps) that still passes the
       5% unseen-offset check.
     - End the master's fit before the edge and fit the slave segment on its own.
   * - Q3
     - high
     - At tt the window check points (10 and 25 tau) lie before the falling edge, so the slave
       tau that sets the last 2.4 ns of a 4.9 ns t_resolve is never checked; a 10% error in it
       moves MTBF by a factor of 15.
     - Hold the slave's tau against its tau_b within 2%, put one check point in the slave phase,
       and compare every window with the two-phase law.
   * - Q4
     - medium
     - The Liberty has no attribute for the slave's pair, so a designer working from its tau of
       60 ps overstates MTBF about 22,000 times.
     - Add metastability_tau_slave_ps, metastability_t0_slave_ps and metastability_t_high_ps.
   * - Q5
     - medium
     - With the case-4 pairs and 0.30 ns of clock-to-Q the window at 25 tau is near 1e-22 s,
       below the refusal threshold, and a refused point leaves nothing to carry to t_resolve.
     - Take the spacing at the edge time, choose the latest reachable of 25, 20 or 15 tau, and
       publish nothing for a cell with none.
   * - Q6
     - medium
     - net5 drives the Q_N inverter while tied to net4, so the Q_N load changes tau itself, not
       only a delay; the estimate is 3 fF on 13.6 fF for a load step of 10 fF.
     - State the reference load on Q and Q_N and hold tau_b at the timed loads within 2% of the
       reference.
   * - Q7
     - low
     - The two-phase exponent carries the master's T0 across the edge and counts the master-to-Q
       delay at the slave's rate, off by exp(D_out (1/tau_m - 1/tau_s)), a factor of about 2.
     - Give the slave segment its own intercept T0_s.
   * - Q8
     - low
     - sg13g2_dlhq_1 with a 5 ns gate period is closed for only 2.5 ns, after which D overwrites
       the storage node, yet its tau and T0 carry no limit on t.
     - A latch's window holds only to its closed time, and the MTBF refuses a longer t_resolve.

Review of the release-2 work items
----------------------------------

Before the release-2 work was planned in detail, a fresh review of the plan and the three work
items worked cases with short releases from the saddle at tt. The plan was changed as each fix
says.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - high
     - sg13g2_dfrbp_1 at tt with a 5 ns clock: a run is still unresolved at the falling edge
       only from an offset near 6e-28 s, below the 2e-25 s spacing of doubles near 1 ns, so a
       bench that waits for the design's falling edge never reaches the slave phase at tt, ff,
       sf or fs.
     - The handover bench puts its falling edge at long-offset clock-to-Q plus 10 to 15 tau,
       at two edge times, and publishes tau_s with a handover factor K that must agree at both
       within 10%.
     - Comes with the handover bench of release 2 (c) (signoff/pending, liberty:slave_tau).
   * - S2
     - high
     - The output load moves tau: 1 fF on Q_N takes the slave of sg13g2_dfrbp_1 at tt from
       91.3 to 86.9 ps, and 1 fF on Q takes sg13g2_dlhq_1 from 64.9 to 61.8 ps. A tau_b with
       open outputs set beside a loaded bench misses by about 5%.
     - Every tau is given with its load on each output, and two methods are compared only at
       equal loads.
     - reports/release2_ab.md gives tau_b with the outputs open and with 1 fF on every output,
       each against the growth at the same load. tests/test_release2.py: test_load_moves_tau
       (the slave of sg13g2_dfrbp_1 by 3% to 8% in tau_b and in the growth alike) and
       test_load_is_added_to_the_outputs_as_in_the_deck (10 fF added to C against a growth run
       with the capacitors in the deck, within 2%).
   * - S3
     - medium
     - 45 halvings end at a 5.7e-24 s bracket, so unseen offsets 1000 brackets deep cannot lie
       beyond the deepest fitted point, and the last 400 ps of the fit go unchecked.
     - Fitted points stop at 1e4 final brackets, and the unseen points beyond them lie between
       1e3 and 1e4 brackets.
     - tests/test_transient.py, test_fit_stops_at_the_floor_and_at_1e4_brackets and
       test_offsets_are_chosen_between_and_beyond. signoff/ci.toml's unseen rows judge the CI
       sample at tt; the other cells and corners stand in signoff/pending
       (tau:transient_cells).
   * - S4
     - medium
     - Presence was required by corner only, so with the falling edge dropped at ss the MTBF
       runs on the rising edge alone and is 7.3 times too long in the P4 case, and a missing
       slave pair overstates it 3.3e4 times.
     - A cell is published at a corner only with both edges' master pairs and, for a flip-flop,
       its handover; otherwise the cell-corner is left out whole and listed.
     - Comes with release 2 (c) for every cell and the MTBF of release 3 (signoff/pending,
       tau:transient_cells and sync2:mtbf).
   * - S5
     - medium
     - The CI budget of (c) did not close: probe-copy and kit-netlist bisections, their unseen
       runs and both faults rerunning the check come to about 1,470 CPU seconds on 2 cores.
     - The kit-netlist bisection and unseen runs are kept, keyed by the netlist, deck and
       setting, and shared by the base check and both faults.
     - unseen.key keys the kept runs by the cell's netlist, the deck, the model header's text
       and the setting, so signoff's copy for each fault finds them. The fault fit_log10 refits the
       kept bisections (make fault-refit), and master_pmos_length bisects the rising edge of
       sg13g2_dfrbp_1 again (make fault-rerun); signoff/ci.toml lists both, each caught by
       unseen_rise_sg13g2_dfrbp_1. .ci/run prints the stage times.

Repairs after the first review of release 1
-------------------------------------------

Release 1 was tried as a new user would, on the README's examples and on bad input. Rows F1 to
F7 are its cases in the order that review gave them; F8 was found while running the README's
examples after the repair. The new tests named below were run
against the code without this repair, and each failed there except the release1 case of F2,
whose check was already in place. F1's report path had been fixed with the release of all six
cells; the README test of F1 was also run with that fix undone, and failed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - F1
     - high
     - ``balancepoint release1 --cells sg13g2_dfrbp_2 --corners ss`` rewrote the committed
       reports/release1.md and its plot with a one-cell report whose fixed prose spoke of other
       cells and of a pending list that had no row for them.
     - Only the full default run writes reports/; any other run writes under ``--build``
       (build/reports/) or where ``--report`` says, and a ``--build`` that would land in reports/
       is refused. The report's sentences that depend on which cells ran are written only when
       the run holds them: the sentence that the other flip-flops repeat sg13g2_dfrbp_1's
       devices is computed from the device figures of the run.
     - tests/test_cli.py runs the README's example as written there, in a copy of reports/, and
       holds the copy byte for byte; it also checks the written report's coverage line, its
       rows and the dropped sentence. test_only_the_default_run_writes_the_committed_report and
       test_build_in_the_project_folder_keeps_the_committed_report hold the paths.
   * - F2
     - medium
     - ``balancepoint loops --cells sg13g2_dlhr_1`` ended in a KeyError traceback.
     - One cell check (kit listing, then our cell table) serves release1, job, report and loops.
     - tests/test_cli.py, test_cell_outside_the_table_is_refused_by_every_command: the same
       message from all four commands and nothing written.
   * - F3
     - medium
     - ``balancepoint report --corners xx`` said that the result was missing and suggested
       running release1 at xx.
     - One corner check against the kit's corner table serves release1, job, report and loops.
     - tests/test_cli.py, test_unknown_corner_is_refused_as_such.
   * - F4
     - high
     - ``PDK=nokit balancepoint release1`` ran on ihp-sg13g2 without a word, because the kit name
       is fixed and the runner overwrote PDK.
     - Every command first refuses a PDK that names another kit, naming it; an unset or empty PDK
       and ihp-sg13g2 go on. This machine's shell sets PDK=sky130A, so the Makefile sets
       PDK=ihp-sg13g2 for its jobs and prints a line when the shell's value differs; a PDK given
       on make's command line still reaches balancepoint and is refused.
     - tests/test_kit.py (unset, empty, ihp-sg13g2 go on; nokit refused, and a kit name that
       differs from the kit's own by case or one character refused, shown with nokit in place of
       the kit) and tests/test_cli.py, test_pdk_of_another_kit_is_refused_by_every_command.
   * - F5
     - low
     - ``--jobs 0`` and ``--jobs -3`` were accepted and silently run on one worker.
     - The parser takes a whole number of at least one; the silent floor of one is gone.
     - tests/test_cli.py, test_jobs_below_one_is_refused (0, -3, two, 1.5) and
       test_one_job_is_accepted.
   * - F6
     - medium
     - A netlist that is not UTF-8, handed over as SIGNOFF_NETLIST, failed with "'utf-8' codec
       can't decode byte 0xff" and no file name.
     - The netlist reader catches a decoding error with a read error and names the file and the
       cell; the report's reader of results does the same.
     - tests/test_netlist.py, test_non_utf8_netlist_is_named; tests/test_cli.py,
       test_bench_netlist_not_utf8_is_named and test_result_not_utf8_is_named.
   * - F7
     - medium
     - With RESET_B held at 0 in sg13g2_dfrbp_1, as a wrong cell-table entry would hold it, the
       tracer still returned the master pair, and the run would have looked for a balance point
       of a loop that reset forces.
     - The tracer refuses a pair of which either node takes a fixed level from the clock and the
       held pins alone, naming the levels and the forced nodes.
     - tests/test_netlist.py, test_reset_held_active_forces_the_loop (sg13g2_dfrbp_1,
       sg13g2_sdfrbp_1, sg13g2_dllrq_1 on the kit's netlist); tests/test_cli.py,
       test_release1_of_a_cell_held_in_reset_fails_clearly runs release1 on such an entry and
       shows that it stops at the tracer, before ngspice.
   * - F8
     - low
     - Found while running the README's examples for this repair: ``balancepoint loops --loads
       abc`` ran the unloaded cases and then failed inside ngspice, naming only a deck's log.
     - The loads are checked before any run: a SPICE value above 0 and at most 1 pF.
     - tests/test_cli.py, test_loops_refuses_a_bad_load (garbled, a unit spelt out, 0, negative,
       just past 1 pF) and test_loops_takes_a_load_at_the_limit.

Review of the transient method as built
---------------------------------------

A fresh review of the plan for (c) as built (doc/plan_changes.rst, "The transient method as
built") worked these cases with its own ngspice runs at tt. Each was answered in the build
before its first committed report.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S6
     - high
     - Unseen midpoints reached out to 1 ps while the fit of sg13g2_dlhq_1's falling edge could
       start at 6.5e-14 s. At 6.5e-13 s the reviewer's run gave 205.1 ps against 180.1 ps
       predicted, a 25 ps miss on a correct design.
     - Midpoints stop at 0.1 ps, and the check fails by name when a published fit starts
       nearer the metastable offset than the shallowest unseen point.
     - tests/test_transient.py, test_unseen_point_outside_the_fit_fails; reports/release2.md
       gives each fit's range and its worst unseen point.
   * - S7
     - high
     - On the rising edge of sg13g2_dlhq_1, Q crosses 50% about 222 ps after the clock at every
       deep offset, on its way to 0.96 V at the saddle, so a master-to-Q delay measured from it
       is -138 to -237 ps and T0 would be 1.5 to 7.4 times too small.
     - Q times that edge at the level halfway from its saddle value to the new rail, which it
       reaches only when the master resolves. The first build also failed on this edge, for want
       of a run with both timings.
     - tests/test_transient.py, test_q_level_by_the_saddle and
       test_two_timings_agree_where_both_are_defined.
   * - S8
     - medium
     - The pilot's slope (46.3 ps for sg13g2_dlhq_1 falling, 54.1 ps for sg13g2_dfrbp_1 rising,
       against about 62 and 65 ps deep) left the deepest runs as little as 7 ps of stop-time room.
     - The stop time grows by 1.25 times the pilot's slope per e-fold of the bracket.
     - The committed run reaches all 45 halvings on both cells and edges (reports/release2.md,
       Master fits, Runs column).
   * - S9
     - medium
     - A kit bisection that floors at halving 33 knows the metastable offset only to 1.2e-20 s,
       which swallows the point at 2e3 final brackets.
     - The check fails by name unless the kit bisection ran all 45 halvings.
     - unseen.kit_runs raises; the committed run and signoff's CI run both reach 45.
   * - S10
     - medium
     - The check reads tau and T0 from the release-2 (c) result, which liberty.py never touches,
       so the fault that writes T0 in ns cannot be caught yet.
     - Once the Liberty exists the check reads its attributes and nothing else; until then the
       T0 fault stays in signoff/pending (fault:t0_in_ns).
     - Built: `balancepoint unseen` reads each edge's tau and T0 from the written library, and the
       fault t0_in_ns of signoff/ci.toml is caught by it. signoff/library.toml still reads
       release 2 (c)'s results until the release's libraries are written (liberty:library).
   * - S11
     - low
     - The kept kit runs were keyed by netlist, deck and setting only, so a model or ngspice
       update would reuse stale runs.
     - The key adds the text of every model file the header reads, the kit's .spiceinit and
       ngspice's version line; the kit bisection has its own pilot.
     - unseen.key.

Review of the handover plan
---------------------------

A fresh review of the handover bench as first planned (doc/plan_changes.rst, "The handover bench
and the published table") ran the bench on sg13g2_dfrbp_1 at tt, rising data, with the falling
edge at the long-offset clock-to-Q plus 10.5 and 14 tau, and reasoned the other cases. The plan
was changed as each fix says. Where a row is answered by a later release, it stands in
signoff/pending under the row named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - H1
     - high
     - K came out 0.487 and 0.579 from the deepest four Q-timed points at the two edge times, and
       0.463 against 0.407 to 0.425 with the 10% region: each bench's own slope, extrapolated back
       over about ten e-folds, moves K by 10% for a 1% slope error. The slave's nodes also drift
       while the clock is high (net2 from 1.224 V at 100 ps to 0.901 V at 700 ps), so K can depend
       on t_high itself.
     - Both benches of an edge are fitted with one tau_s and an intercept each, so that a slope
       error moves both K alike, and the edges move to 11.5 and 15 tau, where the slave has
       drifted further. A K that still differs by more than 10% leaves the cell-corner out.
     - reports/release2.md, Handover section, K spread of every flip-flop, corner and edge.
   * - H2
     - high
     - The fitted tau_s was 90.3 ps at 10.5 tau and 94.4 to 95.0 ps at 14 tau against tau_b(slave)
       87.49 ps, because the local slope falls from 118 ps after the edge to 89 ps with Q timing and
       87.8 ps with pair timing at the deepest points.
     - Fill-in runs at evenly spaced ln d, the pair timing, and a fitted region within 3% of the
       deep slope.
     - reports/release2.md, tau_s error of every flip-flop, corner and edge.
   * - H3
     - medium
     - Runs whose master resolved before the edge (Q at 1039.9 ps before t_high 1071.0 ps) entered
       the slave segment, and the Q-to-pair delay taken at the shallowest of them (-37 ps against
       -112 to -116 ps deep) misstates the window about 2.3 times.
     - A run is in the slave phase only when its master pair has not resolved before the edge, and
       the delay is taken at the deepest run.
     - tests/test_handover.py.
   * - H4
     - high
     - No handover check sees a factor common to both edge times, such as T0_s or K written in ns
       where ps is declared; the window point in the slave phase (Q3) and the read-back from the
       Liberty (Q4) are not part of this bench.
     - Comes with the Liberty and the window check of release 3.
     - signoff/pending, liberty:slave_tau and sync2:window_check.
   * - H5
     - medium
     - tau_s is measured with 1 fF on every output, while 1 fF on Q_N moves the slave's tau by
       4.8%, about 3.5 times in MTBF per fF at tt.
     - tau_s is scaled by tau_b(slave) at the loads that OpenSTA reports, as tau_b is (Q6).
     - signoff/pending, liberty:t0_reference_load.
   * - H6
     - low
     - A two-point slave fit could have been published, and the fine-setting comparison covers the
       master's tau only.
     - At least 6 points in each fitted slave segment. tau_s at the fine setting is not built; it
       is named in signoff/pending (tau:fine_setting_slave).
     - tests/test_handover.py.
   * - H7
     - high
     - Found in the development run (see the next section), on sg13g2_dfrbpq_1 at tt, rising
       data: K against the published master
       pair came out 0.84 and 0.96 at the two edge times, 14% apart. The pair is fitted from 0.1 ps
       of offset down, so its tau is a few percent short of the deep slope (63.71 ps against
       tau_b 65.49 ps at the saddle in sg13g2_dfrbp_1), and its window drifts against the true one
       by e^(3.5 (1 - tau / tau_deep)), about 10%, between edge times 3.5 tau apart.
     - K is taken against the master's window measured on its own fitted runs at t_high. The
       same runs then gave K 0.90 and 0.97, 7.9% apart.
     - tests/test_handover.py, test_k_is_taken_against_the_master_s_own_runs.

Runs that cover the slave-loop rows
-----------------------------------

Rows P1, Q1 to Q4, Q7, S1 and S4 are covered by release 2 (c) for every cell and corner. The run
is the default `make release` whose header in reports/release2.md names its commit; the CI
sample repeats the handover of sg13g2_dfrbp_1 at tt in every CI run (`make transient`, then the
handover rows of signoff/ci.toml).

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Row
     - What covers it
     - Run or test
   * - P1
     - Every flip-flop's slave loop has its own tau_s from the handover bench, held against its
       tau_b within 2%.
     - reports/release2.md, Handover section and the slave rows of the table; signoff/library.toml,
       handover_tau_s rows.
   * - Q1
     - The master bench keeps the clock high to the stop time at every corner, ss included; only
       the handover bench lets it fall, and classifies on the slave pair.
     - reports/release2.md, Stop times section (the latest stop at ss); tests/test_handover.py.
   * - Q2
     - The master's fit sees no falling edge at all, and the slave segment is fitted on its own,
       on runs whose master had not resolved before the edge.
     - tests/test_handover.py, test_slave_points_stop_at_the_floor_and_skip_the_master_phase.
   * - Q3
     - tau_s is held against the slave's tau_b within 2% at every flip-flop, corner and edge. The
       window check point in the slave phase comes with release 3.
     - reports/release2.md, tau_s error column; signoff/pending, sync2:window_check.
   * - Q4
     - tau_s, T0_s, K and t_high are in the results and the report. The Liberty attributes come
       with the Liberty.
     - signoff/pending, liberty:slave_tau.
   * - Q7
     - The slave segment has its own intercept, given as T0_s and K.
     - tests/test_handover.py, test_tau_s_t0_s_and_k_by_hand.
   * - S1
     - The falling edge sits at long-offset clock-to-Q plus 11.5 and 15 tau, and K is held within
       10% at the two.
     - reports/release2.md, Handover section; signoff/library.toml, handover_k rows.
   * - S4
     - A cell-corner is published only with both edges' master pairs, their unseen-offset checks,
       and a flip-flop's handover of both edges; otherwise it is left out whole and listed.
     - reports/release2.md, Left out section; tests/test_release2_table.py,
       test_one_missing_edge_leaves_the_cell_corner_out.

Review of the amended handover plan
-----------------------------------

A second fresh review read the amended plan and the handover runs of sg13g2_dfrbp_1,
sg13g2_dfrbp_2 and sg13g2_dfrbpq_1 at tt from the development run, and refitted them by the
plan's rules without simulating. The development run is a `balancepoint release2c` of every cell
and corner made while building this part, with 20 fill-in runs a bench, and kept out of the
committed reports; rows H7 and J1 to J6 quote it. It found that about 11 of the 13.3 points of K spread on rising data in
sg13g2_dfrbp_1 are the circuit's own: the slave's linear gain per unit of master separation at
the edge falls by 8% to 11% between the two edge times, because the slave's nodes still drift
while the clock is high. J1 and J4 are fixed and J2 is answered in part in this release; what remains of J2, J3, J5 and
J6 stands in signoff/pending (tau:handover_review).

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 17

   * - Id
     - Severity
     - Failing case
     - Fix
     - Status
   * - J1
     - high
     - The master's window at the edge is taken on its Q-timed runs, and Q's lead on the master
       pair drifts from -14.7 ps at 848 ps to -19.4 ps at 1171 ps. That adds about 5% to the
       rising K spread (4.9%, 4.8% and 4.2% in the three flip-flops). Falling data are timed on
       the pair already.
     - Take W_m at the edge from the master pair's 80% timing, and publish K against the
       published pair as well, since release 3 multiplies by T0 exp(-t_high / tau).
     - Built: handover.measured_window, and the handover section of reports/release2.md gives
       both K.
   * - J2
     - high
     - On the development runs K grew with t_high: the slave's gain per unit master separation at
       15 tau was 0.89 to 0.92 times its value at 11.5 tau on rising data, and 0.93 on falling
       data. A design's high time lies far beyond the bench's, so the earlier edge time's K, which
       was published, understates the window. The release runs (reports/release2.md, made at
       21697c3 and again at bc8a913 with the same fits) bear out no rule either way: K at the
       later edge time is larger on 34 of 40 edges and smaller on 6, most of all on
       sg13g2_dfrbpq_1 rising at fs (0.754 to 0.684, a spread of 10.3%).
     - Publish the larger K at the least, measure the trend at a third edge time, or hold the
       master at balance for the design's own high time.
     - The larger K is given (handover.judge); the trend to the design's high time is not built.
   * - J3
     - medium
     - The Q-to-pair delay is taken at each bench's deepest run, 1107 ps after the edge in one and
       834 ps in the other, while it still drifts (-116.7 ps at 812 ps, -110.3 ps at 1526 ps); the
       2.5 ps mismatch moves K's ratio by 2.8%.
     - Take the delay at one time after the edge that both benches reach.
     - Not built.
   * - J4
     - high
     - For falling data the lead of Q on the slave pair is taken from a failing run, but the slave
       pair's 80% crossing is not symmetric: capturing pairs cross 98 ps and 101 ps earlier than
       failing ones at the same distance. The clock-to-Q of the slave segment is then about 95 ps
       early and its window 0.67 to 0.70 times the real one.
     - Run the fill-in points of falling data on the failing side and fit their own Q times.
     - Built: handover.run_edge puts the fill-in runs on the failing side wherever Q cannot time
       the capturing side, and the lead is taken from those runs themselves.
   * - J5
     - medium
     - On falling data the slope approaches tau_s from below (56.8, 78.5, 79.2 ps ... 87.5 ps),
       and the deep slope of the last five runs carries about 0.8% of noise, so the 1% rule can
       start at the first run (tau_s 86.56 ps against 87.60 ps from run 6).
     - Start at a fixed time after the edge, require every later three-run slope within the
       tolerance, and take tau_b(slave) as the reference.
     - Not built. A trial refit of the development runs with the fit from 4 tau_b(slave) after
       the edge to the latest time both benches reach (with J3 and J6) gave tau_s 2.50% and 2.72%
       over tau_b in sg13g2_dfrbp_1 and sg13g2_dfrbp_2 at tt, because that interval ends before
       the rising data's slope has settled, so it was not taken.
   * - J6
     - medium
     - The two benches are fitted over different spans after the edge (463 to 1107 ps and 380 to
       834 ps), so one shared tau_s does not move both K alike: tau_s at tau_b in place of the
       joint 88.84 ps changes K by 15% and K's ratio from 1.133 to 1.107.
     - Fit both benches over the same interval after the edge, and give K's sensitivity to tau_s.
     - Not built.

Review of the Liberty and release-3 plan
----------------------------------------

After release 2 was built, the plan's sections on the Liberty, release 3, the checks and the
budgets were rewritten from what was measured, and a fresh review read them with the project as
built. It ran short bisections of sg13g2_dfrbp_1 at tt on the kit netlist and read small libraries
with define()d attributes in OpenSTA and Yosys. Rows L1 to L5 are its findings, each fixed in the
plan before the Liberty was built. Rows L6 and L7 were found while building the CI sample's library
and are measured on its default run (reports/liberty.md, made by `make liberty`).

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - high
     - The setup cross-check used the log law, which holds only in the deep region. For rising
       data of sg13g2_dfrbp_1 at tt the 10% push-out comes near d = 27 ps, where the published
       pair puts it at 7.3 ps, 73% short on a correct cell. A latch's long-offset clock-to-Q at
       its closing edge is negative, so the law means nothing there.
     - The setup at the reference slews and load must lie above release 2 (c)'s metastable
       offset, and for a flip-flop within 2 ps of where the clock-to-Q of release 2 (c)'s own
       capturing runs, interpolated in ln d, reaches the 10% push-out.
     - constraints.setup_cross_check, run by every Liberty build; tests/test_constraints.py,
       test_cross_check_passes_within_2_ps_and_misses_past_it and
       test_cross_check_interpolates_in_ln_d. The default run gives -1.16 ps on rising data and
       a miss on falling data (L6).
   * - L2
     - high
     - dfflibmap takes the smallest matching flip-flop, and release 2 leaves sg13g2_dfrbpq_1 out
       at fs, so the synchroniser would map to different cells at different corners.
     - Map once for each flip-flop present at all five corners, with -dont_use on the others.
     - Not built: release 3 (signoff/pending, sync2:sta).
   * - L3
     - medium
     - A faster search cannot hold T0 within 0.5%, because T0 is extrapolated to t = 0 and moves
       about 12 times as much as tau.
     - The search is judged by tau within 0.5% and by the clock-to-Q it predicts at every unseen
       offset within 1 ps.
     - Not built: the faster search (signoff/pending, release2:budget).
   * - L4
     - medium
     - One tau_s and one t_high per cell cannot carry both data edges, and K's growth with the
       edge time, which the MTBF needs, was not published.
     - tau_s, K against the published master pair, t_high and K's growth per tau are written for
       each data edge.
     - tests/test_liberty.py, test_metastability_attributes_in_ps; tests/test_library.py,
       test_k_growth_by_hand, test_k_growth_takes_the_benches_in_either_order and
       test_slave_figures_per_edge.
   * - L5
     - medium
     - Read from the quick-look pair, the unseen check would miss the other edge of a correct
       cell by up to 78 ps, and read per edge nothing would check the quick-look pair.
     - The unseen check reads each edge's pair from the written library, and a test holds the
       quick-look pair to the edge that the choice rule picked.
     - tests/test_library.py, test_unseen_check_takes_each_edge_pair_from_the_written_library and
       test_quick_look_pair_is_the_chosen_edge; tests/test_liberty.py,
       test_quick_look_pair_is_the_named_edge. The fault t0_in_ns of signoff/ci.toml is caught
       by unseen_rise_sg13g2_dfrbp_1.
   * - L6
     - medium
     - On falling data of sg13g2_dfrbp_1 at tt, release 2 (c)'s capturing runs around the 10%
       push-out sit at d = 33.5 ps and 8.5 ps, and clock-to-Q is not straight in ln d between
       them, so L1's interpolation puts the push-out at 122.93 ps, 4.01 ps past our setup of
       118.92 ps. Release 2 (c)'s bench run afresh at 118.92 ps gives 9.85%.
     - Open. The check as planned stands and its miss is listed; a run of release 2 (c)'s bench
       at the setup is made beside it and reported.
     - signoff/pending, liberty:setup_cross_check_sg13g2_dfrbp_1_fall; reports/liberty.md,
       Setup against release 2 (c).
   * - L7
     - medium
     - The quadratic through three neighbouring points asked for no grid point on either cell,
       but the transition tables bend below 23.4 fF: simulated at the middle of that interval,
       the fall transition of Q_N from CLK missed linear interpolation by 8.6% (6.3 ps).
     - A simulated midpoint that misses by more than 3% and 1.2 ps adds that point, and the
       check runs again, four times at most.
     - tests/test_arcs.py, test_proposals_just_past_and_short_of_the_limit and
       test_check_between_grid_points_finds_the_worst_in_either_order; reports/liberty.md, Grid
       points added.

Review of release 2 as a new user runs it
-----------------------------------------

Release 2 was tried on a clean clone at e6d2587 as a new user would, with bad input and faults:
stopped runs, two runs of one cell-corner, refused jobs, garbled and NaN results, a build folder
without reports/ and the README's examples. Rows U1 to U13 are the cases that did not hold, each
with a test that fails without its fix. U14 was found while fixing U7.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - U1
     - high
     - SIGTERM to ``balancepoint release1`` six seconds in left a pool worker and its ngspice
       running under init; the worker wrote its result after the command had exited and then
       hung. ``job "fine sg13g2_dfrbp_1 tt"`` did the same. ngspice runs in a session of its
       own, so neither SIGTERM to the command nor Ctrl-C reached it, and the workers never
       heard of the stop.
     - Every command installs a stop on SIGTERM and SIGINT (jobs.py) that kills the ngspice
       runs of its process, terminates every pool worker, waits for each to end and then exits
       with 128 plus the signal number, writing nothing more. Pool workers install the same
       stop. Each worker and each ngspice asks the kernel to kill it when the thread that
       started it ends (PR_SET_PDEATHSIG), so a command killed outright takes them with it, and
       a result is written whole or not at all (characterise.save renames a finished file).
     - tests/test_jobs.py, test_a_stopped_stage_leaves_no_worker_or_ngspice (SIGTERM and
       SIGINT) and test_a_stopped_job_leaves_no_ngspice, on real processes: the test records
       every process under the command once ngspice runs, stops it, and finds none alive and
       no result written afterwards. At 5dea9f7 the SIGTERM case fails with the two workers
       left under init.
   * - U2
     - high
     - Two ``job "release1 sg13g2_dfrbpq_1 ff"`` started half a second apart collided: one
       failed with "measurement itie undefined", because the other had cleared the run folder
       under it, and nothing named the cause.
     - A job holds a lock file beside its run folder (flock, dropped by the kernel whenever its
       holder ends) and writes its pid, command and start time into it. A second job of the
       same folder is refused at once, naming that holder, and a stage refuses to start if any
       folder of its job list, its handover and unseen-offset jobs included, is held. A refit
       holds each folder it works in.
     - tests/test_jobs.py, test_a_second_run_of_one_folder_is_refused_naming_the_first (two
       real runs of that job), test_a_stage_naming_a_held_folder_starts_no_job,
       test_a_held_folder_is_refused_in_process_and_freed_after and
       test_a_garbled_lock_file_is_no_holder.
   * - U3
     - high
     - ``job "release2ab sg13g2_dfrbpq_1 ff"`` with no release-1 result, and ``job "handover
       ..."`` with no release-2 (c) result, deleted the result they would have replaced before
       refusing, so a later report failed with "missing". A Liberty bench deleted its result
       when its kit header failed to load.
     - A job loads and checks every result it reads (and the Liberty bench its kit header and
       templates) before it removes its own last result or failure note. A job that fails
       after that still leaves no stale result behind.
     - tests/test_jobs.py, test_a_job_without_its_inputs_deletes_nothing (release2ab, handover
       and unseen), test_a_liberty_job_whose_kit_header_fails_deletes_nothing and
       test_a_failed_rerun_leaves_no_result_behind. The release-2 test that asserted the old
       deletion on a refused job is removed.
   * - U4
     - high
     - release2.collect only parsed the JSON of {cell}.handover.json and {cell}.unseen.json,
       while the master result went through report.check_release2c. A NaN K in a handover
       result was published with "yes", and a NaN tau_s stopped the report with a message that
       named neither the file nor the cell-corner. The release-2 (c) stage report
       (report.load_release2c) read the unseen-offset result the same way.
     - report.check_handover and report.check_unseen run on every file that collect and
       report.load_release2c read. Cell and corner must match the file's, both data edges must
       be there, every figure that the report, the library and signoff read must be a finite
       number (tau_s, K, T0_s, t_high and tau_b positive, the K spread and every unseen error
       not negative), passed must be true or false, and the benches, edge times and points must
       be lists of the right length. An unseen result's worst error must be the largest error of
       its points. A refusal is a Release2Error that names the file. The unseen-offset result as
       cli.unseen_job writes it names no cell or corner, so its file name ties it to the
       cell-corner, and its identity is checked only where the file carries one.
     - tests/test_release2_table.py, test_good_handover_and_unseen_results_are_read,
       test_bad_handover_result_is_refused_with_its_path,
       test_bad_unseen_result_is_refused_with_its_path,
       test_garbled_handover_or_unseen_result_is_refused and
       test_release2c_stage_report_checks_the_unseen_result
   * - U5
     - medium
     - `balancepoint report --stage release2c` stopped with FileNotFoundError in a build folder
       without reports/ when no cell-corner was published. No histogram was drawn then, and the
       histogram was the only step that made the folder before plot_fits saved
       release2_fits.png into it.
     - release2.write makes the report's folder before it draws anything.
     - tests/test_release2_table.py, test_report_into_a_fresh_folder_with_nothing_published
   * - U6
     - low
     - The release-2 report gave the ``--jobs`` value as cores: ``--jobs 1000000`` on one
       cell-corner printed "on 1000000 cores" with one worker. A full release2c run starts at
       most half as many workers as ``--jobs``, since every job runs two ngspice sessions, and
       one more for the fine-setting job of the default run.
     - The CLI passes the workers it started, and the report says "on N workers" (one
       "worker"), as the release-1 and (a)(b) reports do.
     - tests/test_jobs.py, test_the_report_names_the_workers_started_not_jobs;
       tests/test_release2_table.py, test_run_time_is_given_with_the_workers_started.
   * - U7
     - medium
     - reports/release2.md, signoff/pending (tau:handover_review and the three handover_k_rise
       rows) said that K grows with t_high. In the handover table of reports/release2.md, K at
       the later edge time is larger on 34 of the 40 data edges and smaller on 6: sg13g2_dfrbp_2
       falling data at tt, ff and sf, sg13g2_dfrbpq_1 rising data at ff and fs, and
       sg13g2_sdfrbp_1 rising data at fs. On sg13g2_dfrbpq_1 at fs, K falls from 0.754 at 899 ps
       to 0.684 at 1127 ps, 10.3% apart, and that cell-corner is left out for it.
     - release2.k_trend counts, from the entries it is given, the data edges on which K at the
       later edge time is larger, smaller or equal, and how often K against the published pair
       is larger there. It states the rule of handover.judge (the bench with the larger K is
       given, whichever edge time it has, and the library takes K against the published pair
       and t_high from that bench) and counts the edges on which that bench has the smaller K
       against the published pair. The pending rows give each miss's two K and edge times.
     - tests/test_release2_table.py, test_k_trend_counts_each_way,
       test_k_trend_of_equal_k_and_of_bad_benches and
       test_k_trend_counts_where_the_chosen_bench_has_the_smaller_pair_k. The default run at
       bc8a913 wrote the counts into reports/release2.md.
   * - U8a
     - low
     - test_pdk_of_another_kit_is_refused in tests/test_kit.py refused PDK=ihp-sg13g2x and
       PDK=IHP-SG13G2, near misses of the real kit's name, where a wrong kit name in a test is
       the made-up name nokit. No other near miss was found in tests/, src/, doc/, README.md or
       signoff/. The sky130A and sky130_fd_sc_hd named in the Makefile, README.md, doc/ and
       signoff/pending are installed under /opt/pdk.
     - The test refuses PDK=nokit against ihp-sg13g2. The exact comparison is held with the
       made-up kit nokit standing in for ours (check_pdk takes the kit name): PDK=nokit goes on,
       and NOKIT, Nokit, nokitx and nokit with a leading or trailing space are refused. A case
       variant of ihp-sg13g2 itself is not needed, because the same comparison serves every
       kit name.
     - tests/test_kit.py, test_pdk_of_another_kit_is_refused and
       test_pdk_must_name_the_kit_exactly.
   * - U8b
     - low
     - test_release2_report_of_the_ci_sample (tests/test_transient.py) asserted the "unseen:
       left out of this run" line and "No cell-corner is published" only when
       build/release2c/tt held no unseen-offset result, so on a release build both were
       skipped.
     - The test copies the CI sample's release-2 (a)(b), (c) and handover results into a build
       folder of its own that has no unseen-offset result, so both assertions always run. The
       old test in tests/test_transient.py is to be removed.
     - tests/test_release2_table.py, test_release2_report_of_the_ci_sample_in_a_build_of_its_own
   * - U9
     - low
     - ``job "fine CELL CORNER"`` ran any cell and corner, although the report compares the
       fine setting with the production run of sg13g2_dfrbp_1 at tt alone.
     - The fine job refuses any other cell or corner before it touches a file.
     - tests/test_jobs.py, test_the_fine_setting_elsewhere_is_refused.
   * - U10
     - low
     - A non-default run's release-2 report named reports/release2_ab.md as its (a)(b) source,
       while that run's (a)(b) report was build/reports/release2_ab.md.
     - The report names the (a)(b) report of a run over the same cells and corners:
       reports/release2_ab.md for the default run, else the one under the build folder.
     - tests/test_release2_table.py,
       test_a_run_of_other_cells_names_the_ab_report_of_its_own_kind.
   * - U11
     - low
     - With PDK_ROOT unset, .ci/run stopped with ``PDK_ROOT: unbound variable`` from bash, not
       with its own message, because the script runs under ``set -u`` and the message expanded
       ``$PDK_ROOT``.
     - The check of system packages, tools and kit is its own script, .ci/check, which .ci/run
       calls as its "system packages" stage. An unset or empty PDK_ROOT now stops it with
       ``ci: PDK_ROOT is not set, so kit ihp-sg13g2 cannot be found`` and exit 1. The stage
       times and the printout of signoff/pending are unchanged.
     - tests/test_ci.py, test_pdk_root_unset_names_the_kit (unset and empty),
       test_pdk_root_without_the_kit, test_pdk_root_with_the_kit and test_run_calls_the_check.
       The tests run .ci/check alone, never .ci/run. With the old lines of .ci/run as
       .ci/check, four of the five fail.
   * - U12
     - medium
     - pyproject.toml declared ``decks/*.sp`` as package data of balancepoint, but the decks
       lay in decks/ at the top of the repository and spice.py found them from the source
       layout (``parents[2] / "decks"``). A non-editable install carried no deck, and its
       spice.template("arc.sp") looked in the folder above site-packages.
     - decks/ is moved to src/balancepoint/decks/ and spice.DECKS is the package's own decks
       folder, so the package data rule installs them. The editable install of .venv reads the
       same folder. constraints.setup_cross_check no longer defaults to a root found from the
       source layout; the Liberty stage passes the working folder.
     - tests/test_install.py, test_installed_copy_carries_every_deck: the project's files are
       copied to a temporary folder and installed non-editable with setuptools (pip needs the
       wheel package to build, which .venv lacks), then a subprocess imports balancepoint from
       the install and resolves every deck there. It fails at 5dea9f7, and with the package
       data rule removed.
   * - U13
     - low
     - characterise.py imported handover.py, and handover.run_edge imported q_level back from
       characterise inside the function, a cycle that only deferred the import to run time.
     - q_level, the Q level at which clock-to-Q times an edge, moved to transient.py, which
       both import and which imports only spice. characterise, handover and unseen call
       transient.q_level. The four patches of tests/faults still apply.
     - tests/test_install.py, test_handover_imports_nothing_from_characterise and
       test_package_imports_have_no_cycle (every import in src/balancepoint, read with ast,
       including those inside functions); tests/test_transient.py, test_q_level_by_the_saddle
       now calls transient.q_level.
   * - U14
     - medium
     - Found while counting U7's edges. handover.judge gives the bench with the larger K
       (measured window), and the library takes K against the published pair from that same
       bench. On 5 of the 40 edges of reports/release2.md (default run at bc8a913) that is
       the smaller of the two K against the published pair (sg13g2_dfrbpq_1 rising at ff:
       1.01 against 1.09), so the MTBF would take the smaller window of the two.
     - Open. The release-2 report counts these edges (release2.k_trend); the choice of K for
       the MTBF is part of release 3 (b).
     - signoff/pending, tau:handover_review.

Findings while building the whole library
-----------------------------------------

These were found while the four remaining cells, the power bench and the five corners were added
(issue 17), on development runs of one cell-corner at a time, at tt unless a corner is named: the
new cells' benches at b31b84f, the power bench at 8033e19 and the two-cell libraries of the other
corners at 2f6dfc7. The default run of the whole library will give the figures that the report
quotes.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - W1
     - medium
     - L6's miss of the setup cross-check on falling data is not peculiar to sg13g2_dfrbp_1 at
       tt. The first run of the whole library (``balancepoint liberty`` at 899bcf6, 81 benches
       in 45.0 minutes on 6 cores) missed the 2 ps bound on falling data for every flip-flop it
       wrote at tt, ff, sf and fs, by -3.06 ps to -4.71 ps, while release 2 (c)'s bench run
       afresh at our setup gave 9.75% to 10.04% push-out. At ss, sg13g2_dfrbpq_1 missed by
       -15.15 ps on falling data (9.52% at our setup) and by -6.17 ps on rising data (8.75%).
     - Open, as L6. The misses of the default run go into signoff/pending by name.
     - The Liberty stage's cross-check, printed per cell and corner.
   * - W2
     - medium
     - The kit's Liberty lists for sg13g2_sdfrbp_1 the leakage state
       ``!CLK&!D&!RESET_B&!SCD&!SCE&Q&!Q_N``, which cannot be held, because RESET_B low clears Q.
     - The power bench names that one state in a table of states that cannot be held and
       leaves it out with its reason, which the stage lists; any other state that cannot be
       reached stops the bench.
     - tests/test_power.py. The bench has not yet run on sg13g2_sdfrbp_1.
   * - W3
     - low
     - Input capacitance is taken in side states that vary only the clock and D (or GATE_N and
       D), so it can fall below signoff's spread over all states: SCE of sg13g2_sdfrbp_1 gave
       5.344 fF against signoff's 5.40 to 6.12 fF, and RESET_B of sg13g2_dfrbp_2 4.001 fF
       against 4.16 to 4.70 fF. Both are within signoff's factor of 1.35.
     - Open: take the capacitance over every side state that the function allows.
     - signoff's arcs check of the development library.
   * - W4
     - low
     - The kit's conventions for internal power differ from ours: its output tables of
       sg13g2_dfrbp_1 grow by half of C_load VDD^2 on every edge, and it splits an input's
       energy evenly between rise and fall, so our tables sit at 0.11 to 0.14 of the kit's at
       0.3 pF on Q from CLK. signoff's comparison with ngspice passed every leakage and energy
       item of the sample at tt (dfrbp_1 Q and Q_N energy 51.09 fJ against 51.05 fJ).
     - Our definition is stated in the README and the report; no kit value is matched.
     - tests/test_power.py, test_energy_by_hand and the toy cell (14.4006 fJ against 14.40 fJ
       by hand).
   * - W5
     - low
     - dfflibmap takes one cell for each generic storage type, the one with the fewest pins
       (sg13g2_dfrbpq_1 for a flip-flop with reset), so mapping a design places neither
       sg13g2_dfrbp_1 nor sg13g2_dfrbp_2.
     - The mapping test checks each mapped cell's storage function, and release 3 maps once
       for each flip-flop with -dont_use on the others (L2).
     - tests/test_mapping.py.
   * - W6
     - low
     - With the whole library as the default run, the committed tt library holds six cells,
       and CI's two-cell build can never equal it, so signoff/ci.toml's [[rebuilt]] would fail
       every CI run.
     - signoff/ci.toml judges the sample's build whole and holds no committed file to it;
       signoff/library.toml holds all five committed libraries to a fresh build at a release.
     - tests/test_library.py,
       test_ci_holds_a_committed_library_to_its_sample_build_only_while_it_is_the_sample.
   * - W7
     - medium
     - The first run of the whole library (``balancepoint liberty`` at 899bcf6) stopped the
       power bench of sg13g2_sdfrbp_1 at tt, ff, sf and fs: every leakage state that the kit lists for it
       holds a stored Q with RESET_B high (its one reset state is W2's), so no state is forced
       by the inputs alone and the bench's own DC check has nothing to run on.
     - Fixed: where no kit state is forced, the bench takes the forced state with the fewest
       inputs high (for sg13g2_sdfrbp_1 every input low, so RESET_B clears Q), measures it in
       the leakage session beside the kit's states, leaves it out of cell_leakage_power and
       checks it against the DC operating point.
     - tests/test_power.py, test_forcing_state_of_the_scan_flop_is_its_reset_with_every_input_low
       and test_cell_that_no_input_forces_fails; the bench at tt, below.
   * - W8
     - medium
     - In the same run the reset bench of sg13g2_dfrbp_2 at ss failed at its slowest point
       (slew 2507.4 ps, 300 fF, side state RESET_B=1 CLK=0 D=0): Q never crossed its trip
       points, so ngspice left the measurements out of interval. The bench's set-up times do
       not grow with the slew at the slow corner.
     - Fixed. The log shows the slowest point was not the one that failed: at the first slew
       (18.6 ps) and 1 fF with CLK low, Q crossed its upper trip point 450 ps after the edge
       began and its window ended at 443 ps. Every arc window now runs 1 ns, not 400 ps, past the end of
       its input ramp, plus 12 ps per fF of load, at every corner. The ramp's length already
       follows the slew. The failure line named the session's last point, since ngspice goes on
       past a failed measurement; it now names the point whose run printed the first error.
     - tests/test_arcs.py, test_reset_bench_at_ss_settles_at_the_fastest_and_slowest_points,
       which runs both points in both CLK-low side states at ss and fails with the old 400 ps,
       and test_failed_point_is_the_one_whose_run_printed_the_first_error.
   * - W9
     - medium
     - In the same run the power bench of sg13g2_dllrq_1 at sf stopped on the leakage state
       ``!RESET_B*!Q*!D*GATE_N``: the two halves of its leakage window differed by 4.91%, over
       the bench's 2%, so the cell had not settled after 10 us in that state.
     - Fixed: after 10 us the run takes six windows of 5 us and the first two in a row that
       agree within 2% give the leakage; none agreeing fails the bench. The report gives the
       latest such start per cell.
     - tests/test_power.py, test_leakage_takes_the_first_two_windows_in_a_row_that_agree and
       test_leakage_that_never_settles_fails; ``job "power sg13g2_dllrq_1 sf"`` at the fix:
       that state settled from 15 us (windows 1.06% apart), DC check +0.40%.
   * - W10
     - medium
     - The second run of the whole library (``balancepoint liberty`` at 75f7868) stopped the power
       bench of sg13g2_sdfrbp_1 at fs with "point 0 has no record": the log held the line
       ``arc_w6_start = Note: Starting dynamic gmin stepping`` with the value two lines below.
       ngspice's stdout went to the log fully buffered and its stderr unbuffered, so each 4096
       bytes of records were flushed at once and the next operating point's note on stderr
       landed inside a record line. The same deck run with stdout line-buffered gives whole
       lines, and the notes at the start of each point. Nothing was read wrong before: a split
       line stops the parse.
     - Fixed: ngspice runs under ``stdbuf -oL -eL``, so both streams reach the log a line at a
       time and in order; .ci/check installs coreutils where stdbuf is missing.
     - tests/test_spice.py, test_records_stay_whole_between_notes_on_stderr, a deck of records
       between operating points reached by gmin stepping, which fails without stdbuf.
   * - W11
     - high
     - The input's internal_power group without ``when`` held the mean of the pin's ``when``
       states, one state each. A tool takes that group where it evaluates no ``when`` string,
       and the ``when`` states can be the costly few: SCD of sg13g2_sdfrbp_1 has the one
       ``when`` ``(!CLK * RESET_B * SCE)``, and with SCE low its edge reaches nothing but its own
       gates. signoff, judging that group at fs in the default run at 3f9f25f, found 36.92 fJ
       for rise and fall together where ngspice gives -0.73 to 18.29 fJ, and 45.11 fJ for SCE
       where ngspice gives 6.46 to 32.11 fJ. A first fix took the mean over the states where
       no ``when`` string holds (run at 17214b6); it wrote the CLK rise of sg13g2_sdfrbp_1 from
       the ``when`` states, since every rise from the others moves Q, and signoff found 34.85 fJ
       at ff where ngspice gives 25.01 to 25.02 fJ.
     - Fixed: the default group holds, for each edge, the mean over every state of the cell
       (each level of the other inputs and each stored value the cell holds there) of the
       pin's edges that move no output, as cell_leakage_power is the mean of the leakage
       states; 0 where every such edge moves an output, since the output's group holds that
       energy. The kit writes one of its ``when`` tables there.
     - tests/test_power.py, test_default_events_come_from_every_state_of_the_cell,
       test_default_group_is_the_mean_over_the_cells_states; signoff's arcs check in the
       default run.
   * - W12
     - high
     - Constraint tables were bilinear on the kit's 4x4 index, and inside a grid cell setup and
       hold missed by up to 16 ps (sg13g2_sdfrbp_1 hold at tt).
     - Points are added where a bisected midpoint misses 3% and 1.2 ps.
     - tests/test_constraint_rows.py
   * - W13
     - high
     - A latch's setup and hold assumed D static since time zero; after a D edge, latches took
       new data 4.3 ps (tt) to 7.4 ps (ss) past the holds written at ac14878.
     - Each takes the larger of both histories.
     - tests/test_latch_history.py
   * - W14
     - low
     - Documents did not call figures from the kit's schematic netlist pre-layout, said input
       capacitance covers every state, and said the latches' R1 slope misses were timed by Q.
     - Each now says what is true.
     - reports/liberty.md, reports/release2.md, signoff/pending
   * - W15
     - high
     - Setup and hold were judged between points on one row and column; elsewhere, holds
       were written up to 5.8 ps early (libraries at 5830743).
     - Every cell is bisected at its centre, a missing cell at its sides.
     - tests/test_constraint_rows.py
