Changes to the plan for releases 2 and 3
=========================================

A second reading of the plan found four ways in which the published MTBF could be too long by
factors of 7 to 20,000 while every planned check still passes. None of the parts involved is
built yet, so the rules below are written into their description now and each part stands in
signoff/pending until it is built. The cases themselves are in the project's review table
(doc/design_review.rst, rows P1 to P4).

Resolution in the slave loop (P1)
---------------------------------

A flip-flop's master regenerates only while the clock is high. At the falling edge the master
reopens to D and the slave closes on whatever net5 holds, so a late transition finishes resolving
in the slave loop, whose tau is its own. We therefore characterise the slave loop of every
flip-flop as well (its storage nodes found by the tracer with the clock at its low level, tau by
the same three methods), and the transient benches keep the falling clock edge at the corner's
half period rather than holding the clock high to the stop time.

For a resolution time t_resolve longer than the high time t_high the number of e-foldings is

    n(t_resolve) = t_high / tau_master + (t_resolve - t_high) / tau_slave

and MTBF = exp(n) / (T0 f_clk f_data), with T0 fitted on runs that include the falling edge.
The window check of P2 uses that clock. For t_resolve within the high time the master's tau
alone applies, as before. The latches keep their single loop, because the loop that closes at
the capturing edge stays closed for the whole resolution time.

A window check that can be simulated (P2)
-----------------------------------------

A window near 1e-45 s at t_resolve cannot be found by any bisection in double precision, since
times near 1 ns are spaced about 2e-25 s apart. The window is checked instead at two resolution
times that a bisection can reach, 10 and 25 tau after the long-offset clock-to-Q, where it must
agree with T0 exp(-t/tau) within 25%. A target time whose window would be smaller than a
thousand times the spacing of doubles at the offset is refused as out of reach, never reported
as a pass. The window is carried from 25 tau to t_resolve with the fitted tau, which must agree
with tau_b at the saddle within 2%, and the MTBF is published together with the factor that
this 2% gives at t_resolve, exp(0.02 t_resolve / tau).

T0 at a stated load (P3)
------------------------

T0 is fitted on clock-to-Q, so it contains the output stage's delay at the bench's load and
clock slew. The bench uses one stated index point of the clock-to-Q table as its reference,
and the Liberty carries it next to tau and T0, with the unit in the name:

    define (metastability_reference_load_ff, cell, float);
    define (metastability_reference_slew_ps, cell, float);

The MTBF calculation subtracts from t_resolve the increase of the first flop's clock-to-Q
between that reference and the load and slew that OpenSTA times, read from the NLDM table. A
load lighter than the reference gives a negative increase, which is applied as it comes.

The limiting edge at t_resolve (P4)
-----------------------------------

The plain tau and T0 of a cell remain the pair of the edge with the larger window at its
long-offset clock-to-Q plus 10 tau, for a quick look. The MTBF never uses that pair. It reads
both edges' pairs from the Liberty and, at each corner's t_resolve, uses the edge whose window
is larger there, and the report also gives the MTBF of both windows summed. A unit test gives
the two edges windows that cross between 10 tau and t_resolve, in both orders.

Fixes from the review of this change
------------------------------------

A fresh review of the change (rows Q1 to Q8 of doc/design_review.rst) showed that P1 as first
written broke the master's own benches at ss and left the slave phase unchecked. The rules
above are amended as follows.

* The bench that measures the master's tau and T0 keeps the clock high to its stop time, as in
  the original plan. The handover is measured by a separate bench that keeps the falling edge
  and classifies each run on the slave pair (Q1).
* The master's fit ends a few master-to-Q delays before the falling edge of the handover bench,
  and the slave segment is fitted on its own, with its own tau_s and intercept T0_s, so that
  W(t) = T0_s exp(-(t - t_high)/tau_s) after the edge (Q2, Q7).
* The slave's tau is held against the slave's tau_b within 2%, its uncertainty enters the
  published factor, and one window check point lies inside the slave phase. Every window check
  compares with the window of the two-phase law, not with T0 exp(-t/tau) (Q3).
* The Liberty carries the slave's pair and the high time with which it was fitted
  (metastability_tau_slave_ps, metastability_t0_slave_ps, metastability_t_high_ps), and the
  checks read them back from the Liberty (Q4).
* The spacing that makes a check point unreachable is that of the edge time in the deck. The
  upper check point is the latest of 25, 20 or 15 tau whose window is reachable, and a cell
  with no reachable upper point is not published (Q5).
* The reference load is stated on every output (Q and Q_N), and tau_b is recomputed at the
  loads that OpenSTA reports, where it must lie within 2% of the reference value (Q6).
* A latch's window holds only up to its closed time, and the MTBF refuses a latch whose
  t_resolve is longer (Q8).

The transient method as built
-----------------------------

Building (c) on sg13g2_dfrbp_1 and sg13g2_dlhq_1 at tt changed five details of the plan.

* A first clock pulse, 300 ps long, stores the old data before the measured edge. Without it a
  flip-flop's slave starts from whatever state the operating point gives, and a 100 ps pulse
  was too short for the slave of sg13g2_dfrbp_1 to flip.
* Each edge's pilot (16 halvings from a 650 ps bracket, -200 ps to 450 ps) places the production bracket a third
  of the way along it, not centred, because a centred bracket puts the first halving within the
  pilot's own uncertainty of the metastable offset. The first edge's pilot also gives the slope
  from which every run's stop time is set: the stop grows by 1.25 times that slope for each
  e-fold by which the bracket has shrunk, because the pilot's slope still falls short of the deep
  one, with room for 8 tau and 200 ps beyond the deepest run the bracket allows. A run that
  lands deeper than that by chance is unresolved and marks the floor. After the first pilot the
  two edges run side by side, each ngspice session in its own folder.
* The data edge's time goes into the deck as a vector. Written out by `$&` it kept six digits,
  which quantised offsets near 1e-16 s and froze clock-to-Q below that.
* Where Q times an edge depends on Q left at the saddle (R1). On the old data's side of VDD/2
  (the rising edge of the flip-flops, the falling edge of the latches) Q's level is VDD/2. On the
  new data's side but more than a tenth of VDD from the new rail (the latches' rising edge, with
  Q at 0.96 V at tt) it is halfway from there to the rail, which Q reaches only when the master
  resolves. Within a tenth of VDD of the new rail (the flip-flops' falling edge) Q cannot time
  the edge, and the pair's 80% separation plus the master-to-Q delay of the shallowest run
  within 1 ps of the metastable offset does. The pair's 80% separation is its last crossing,
  because a latch closing on moving data swings its pair through 80% and back first.
* The unseen offsets come from the kit netlist's own bisection, which must run all 45 halvings:
  four midpoints between its capturing runs from 1e4 final brackets to 0.1 ps, and two points at
  2e3 and 5e3 final brackets. A published fit that starts nearer than the shallowest of them
  fails the check.
  They depend only on the kit netlist, the deck, the model files, the .spiceinit, the ngspice
  version and the setting, so the runs are kept under that key and shared by the base check and
  both faults. Until the Liberty exists, the check reads
  tau and T0 from the written release-2 (c) result.

The production setting is a 1 ps step limit with reltol 1e-4. It was chosen from trial
bisections of sg13g2_dfrbp_1 (rising data) and sg13g2_dlhq_1 at tt, run while building this part
and kept out of the committed reports. A 2 ps limit ran a bisection of sg13g2_dfrbp_1 in 50 s
against 104 s at 1 ps, with tau 0.5% lower, but the falling edge of sg13g2_dlhq_1 then stopped
growing below an offset of about 1e-16 s and levelled off at 767 ps, which runs at 1 ps and 1.5 ps
with reltol 1e-4 do not show (tau 61.47 and 61.54 ps).

The handover bench and the published table
------------------------------------------

This section plans release 2 (c) for every cell and corner, with the handover into the slave loop
(P1, Q1 to Q4, Q7, S1, S4). It was changed after the review in rows H1 to H6 of
doc/design_review.rst.

* The master bench is unchanged: the clock stays at its closed level to the stop time, both
  data edges are bisected and fitted, and the unseen-offset check runs on the kit netlist. The
  clock edge comes at 850 ps, after a pilot bracket of -200 ps to 450 ps, because the scan
  flip-flop's metastable offset lies beyond 250 ps at ss.
* A flip-flop's handover bench is the master bench with one change: the clock falls back to its
  open level at CLOCK_50 + t_high, with the same ramp. t_high is the long-offset clock-to-Q plus
  11.5 tau and plus 15 tau of the master, from the master fit of the same data edge. Each data
  edge gets its own pair of benches, four bisections per flip-flop and corner.
* Each handover bisection starts from the master's metastable offset, with a bracket 100 master
  windows at the edge wide, W_m(t_high) = T0 exp(-t_high / tau), and is halved down to the
  master's final bracket, 200 ps / 2^45. Up to the falling edge, the deck is the master's. In
  the first review's run (doc/design_review.rst, H1 to H6) the handover's metastable offset of
  sg13g2_dfrbp_1 at tt lay 0.1 W_m from the master's.
* Runs are classified on the slave pair (net5 and net2 in sg13g2_dfrbp_1, found by the tracer
  with the clock at its open level). An operating point cannot give that pair's polarity for new
  data, so the polarity is the sign of the pair's separation at the end of the bracket's
  capturing end, and Q there must end within a tenth of VDD of the new data's rail.
* A run stops no earlier than t_high + 8 tau_b(slave) + 200 ps, and 1.25 tau_b(slave) later for
  every e-fold by which the bracket has shrunk below W_m(t_high). tau_b(slave) is the slave's
  linearised tau at its saddle with 1 fF on every output, from release 2 (a)(b).
* Bisection points are sparse wherever the halvings fall on the failing side several times in a
  row. So 16 fill-in runs at evenly spaced ln d follow the bisection, from its shallowest capturing
  run in the slave phase down to 100 final brackets, each stopping where a bisection run twice as
  deep would, and the slave segment is fitted on them.
* A run is in the slave phase when its master pair has not come within 20% of VDD of a rail
  before the edge and its slave pair's last 80% crossing comes after it (H3). Clock-to-Q there is
  the slave pair's 80% crossing plus Q's lead on it at the deepest run, because Q's crossing drifts
  against the pair for several e-folds after the edge while the pair's slope has settled (H3).
  Where Q with the slave at its saddle already sits at the new data's rail (falling data in the
  flip-flops), a capturing run never moves Q, so the fill-in runs go on the failing side, whose Q
  returns to the old data, and that side is fitted (J4).
* The slave leaves the edge off its unstable direction and its slope approaches tau_s from above
  (H2). The fit of each segment starts at the first run from which the least-squares slope to the
  end lies within 1% of the deep slope (the last five runs), and at least 6 runs must remain (H6).
  The slope between neighbouring runs is too noisy for that test, at about 1 ps in 0.4 e-folds.
* The two benches of an edge are fitted together, clock-to-Q = a_k - tau_s ln d, with one tau_s
  and an intercept each, so that a slope error moves both K alike (H1). Then
  T0_s,k = 2 exp((a_k - t_high,k) / tau_s) and K_k = T0_s,k / W_m(t_high,k), where W_m(t_high) is
  the master's window measured on its own runs: twice the offset at which its pair's 80%
  separation comes at t_high, with ln d interpolated between the two runs around it (H7, J1). The window after the
  edge of a design with high time t_high is
  W(t) = K W_m(t_high) exp(-(t - t_high) / tau_s).
* Checks at each flip-flop, corner and data edge: the larger K over the smaller, less one, at
  most 10%, and tau_s within 2% of tau_b(slave) at the same loads. The published T0_s and K are
  those of the edge time with the larger K (J2).
* A cell is published at a corner only if both data edges have a master pair that passes the
  unseen-offset check and, for a flip-flop, both data edges have a handover that passes its
  checks. Otherwise the whole cell-corner is left out of the table and the library, and it is
  listed by name in the report and in signoff/pending, with the measured error or the reason.
* The fine-setting comparison bisects and fits sg13g2_dfrbp_1 at tt, rising data, at a step
  limit of 0.1 ps and reltol 1e-6, with its own pilot. Its tau must agree with the production tau
  within 2%. It runs with the default release job.

A second review of this section (rows J1 to J6 of doc/design_review.rst) refitted the handover
runs of the development run named there and found that K grows with t_high on its own, by 8% to 11%
between the two edge times on rising data, and that four of the plan's definitions move K by a
few percent more. Falling data take Q's lead from a failing run, which makes their window too
small. In this release K is taken against the master's window where its pair resolves at the
edge (J1), the larger K of the two edge times is given (J2), and falling data are fitted on the
failing side (J4). The other findings stand in signoff/pending.
