Design review
=============

The plan was reviewed once before design work started, by reviewers who had no
part in it and who read only the requirements and the plan. A second review
read the plan after the first cells were drawn, checked its cases with trial
simulations, and a third reader looked at the fixed plan for failures at
limits, under errors and at mode changes. Each row below is a case that they
showed, given by its failing case, with the fix that the plan took and the
test or run that covers it. The figures in the failing cases come from their
trial sizings on the installed kit models.

On SKY130 the lookup tables, the sizing of the amplifier and its reference
(steps 1 to 9 of the plan, step 8 as ``hodemir immunity`` outside CI with
its result in ``designs/immunity_sky130.json``), the xschem schematics, the benches with the
EMI benches, the blocks of the amplifier and its top cell ``emi_opamp`` are
built. Every block and the top cell are clean in DRC, LVS (against xschem's
netlists) and extraction in ``signoff run``, and every row of the
specification is measured on the extracted top cell. Figures quoted from the
sizing come from the report that ``hodemir size --kit sky130`` and ``hodemir
report --kit sky130`` write in every CI run (``doc/sizing_sky130.md``), and
figures of the extracted amplifier from the sign-off run that
``doc/extracted_sky130.json`` names. On SG13G2 the kit module, the lookup
tables, the sizing with the simulation round of its schematic
(``doc/sizing_sg13g2.md``) and the schematics are built, sign-off measures
the benches on the schematic, and the immunity split by hand ran three
recorded attempts (``hodemir split --kit sg13g2``, ``doc/split_sg13g2.json``).
Every covering test that is not built yet stands in the pending list
(``signoff/pending``) under the key given.

Findings of the design review
-----------------------------

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 4 26 8 31 31

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a moderate-inversion load, node A sits above the pair's saturation
       limit at vcm, and a trial SKY130 follower rails at 0.006 V at ss_hot.
     - serious
     - The load runs in weak inversion and the pair's gm/ID places the window
       around vcm. The sizing checks the window at every corner and at ss,
       -40 C and 1.62 V (step 4). MN1 and MN4 run at gm/ID 23, MN2 at 24.
     - The window bench (a DC sweep of the follower, edges at 10 mV of output
       error) at every corner in sign-off and in step 9 of the sizing, with
       the rows window_low and window_high; the sizing report's predicted and
       simulated edges; the bench's tests with a clamped stand-in follower
       whose edge lies just outside the target. The bench's criterion does not
       see the tail source leave saturation, which the tables show inside the
       target at ss_hot and at vcm at the crossing, listed as
       sizing:tail_saturation.
   * - 2
     - The unequal drain voltages of MN1 and MN4 give -7.0 to -7.7 mV of
       systematic offset on SKY130, and 10.4 mV of \|mean\| + 3 sigma against
       the specification's 8 mV.
     - serious
     - Step 5 budgets the systematic term at every corner. On SKY130 the
       finger ratio alone could not cancel it, so the plan's fallback is
       built: matched cascodes MN1C and MN4C on the cascode bias node. The
       sizing report gives the offset that the same sizing has without them.
     - The offset bench (30 fixed-seed mismatch samples at every sign-off
       corner in sign-off, the input_offset row), the offset bench without
       mismatch at every corner in step 9, and tests at tt that the tables'
       systematic offset agrees with the operating point within 0.5 mV and
       with the mean of 30 samples within 1 mV, and that the tables' sigma
       agrees with the samples within 30 %. ``hodemir extracted`` runs
       sign-off's seeds on the schematic as well, and the sizing report sets
       the two Monte Carlos side by side at every corner.
   * - 3
     - Device current does not scale with width unless the finger width is
       fixed (on SG13G2 one sg13_lv_pmos at w = 64u carries 0.13 uA with one
       finger and 22.6 uA with eight).
     - serious
     - One finger width per device type and kit (5 um on both kits). The tables
       sweep one finger, every device is a whole number of fingers, and the
       schematic writes W = fingers x 5 um with nf = fingers, as the layout
       draws.
     - A test that one nfet_01v8 of 16 fingers and one pfet_01v8 of 8 fingers,
       simulated at their bias, match the table within 5 % in ID and gm at
       tt; a test that xschem's netlist holds the devices, sizes and finger
       counts of the sizing device by device; and a test that counts the
       drawn gates of each device in the GDS against that netlist, because
       LVS merges parallel devices. On SG13G2 the tables sweep one 5 um
       finger too, and tests/test_lut_sg13g2.py holds a 16-finger
       sg13_lv_nmos and sg13_lv_pmos within 5 % of 16 times the table in ID
       and gm at tt, and a single 80 um finger out of it.
   * - 4
     - A 2 V search ceiling caps the printable margin at 3.9 dB over a
       reference that first fails near 1.28 V, so every margin row fails.
     - serious
     - The reference is searched first and the amplifier up to four times the
       reference's threshold, where a threshold not reached is printed as that
       bound (a margin of at least 12 dB). Bisection replaces log-log
       interpolation across a sign change. Findings 9 and 15 replace the
       step rule.
     - Tests of the search on synthetic shift curves (monotonic, changing sign
       below the threshold, never reaching shift_v, above shift_v at the
       start). Later issue, held in the pending list as brief:emi_search.
   * - 5
     - The EMI benches, the offset Monte Carlo and four EMI faults come to 58
       to 66 CPU minutes before DRC, LVS, extraction, build and tests.
     - serious
     - Each EMI bench runs its whole search in one ngspice process, so the
       models load once. Searches start from the predictor, the points per
       cycle come from a convergence test, and CI prints the time of every
       step against the budget in the plan (Budgets).
     - The timing lines of the CI log, and a test that 25 and 40 points per
       cycle give shifts within 5 %. Later issue, held in the pending list as
       brief:ci_budget.
   * - 6
     - The pair's n-well on the tail node is an 80 fF capacitor to vss that
       moved a trial reference's 100 MHz threshold from 1.28 V to 0.57 V
       (-7.0 dB).
     - serious
     - The well is kept as small as its rules allow, and input_pair draws it
       so now. Its extracted capacitance is counted in CT by the sizing and
       the predictor, and the input filter carries most of the margin.
     - A test that the predictor's CT agrees with the tail-node capacitance of
       the extracted netlist within 20 %. The tail-to-vss capacitance of the
       extracted input_pair is the figure that it compares against. Later
       issue, held in the pending list as brief:predictor_ct. The sizing
       report prints that figure now (``make report``), beside the 0 fF that
       the sizing assumes, and tests/test_extraction.py holds sign-off's
       extracted figure within 20 % of the well's area worked by hand.
   * - 7
     - A design with its filter corner at 150 MHz keeps 6.9 dB with RF1 and
       RF2 halved, so the half_filter_r fault is not caught.
     - moderate
     - The target stays 6 dB plus the 2 dB guard band, and the split between
       the measures leaves the predicted margin with either fault at least 1 dB
       below 6 dB. A fault that the signed-off design still does not catch
       stays in as a listed miss.
     - The no_tail_cap and half_filter_r fault entries of sign-off, with the
       faulted margins of the sizing report compared against the fault runs.
       Later issue, held in the pending list as brief:emi_faults.
   * - 8
     - At ss_hot, 200 mV of 100 MHz at the pair gate drives MP1 into triode on
       every cycle while the validity label still marks the case inside the
       model.
     - moderate
     - The validity check also requires MP1 and MPT to stay saturated under
       the tail's RF swing. Thresholds outside that are labelled as outside
       the model, and only transient results are reported for them.
     - A test that the label flips within a factor of 1.5 of the amplitude at
       which a transient shows MP1 leaving saturation. Later issue, held in the
       pending list as brief:validity_label.

Findings of the second review
-----------------------------

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 4 26 8 31 31

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - A search that samples by factors of two steps over a hump and prints
       6.3 dB where the follower fails 2.7 dB below the reference.
     - serious
     - The search scans upward in 2 dB steps from an amplitude-squared start,
       bisects the first crossing to 0.5 dB and interpolates inside it.
     - Tests of the search on synthetic curves, among them the hump of this
       finding with its numbers (the first crossing near 0.9 V is found), a
       curve that changes sign and one that rises again after falling back;
       the runs that every EMI bench prints; and a scan of the amplifier at
       every 0.5 dB up to the printed threshold at 100 MHz and tt.
   * - 10
     - Strong RF slows the loop, so a fixed settle reads about 74 % of the
       final shift at 100 MHz.
     - serious
     - Two windows of whole cycles must agree within 2 mV, or the run is
       repeated at twice the stop, at most twice.
     - Tests of the window check on an output settling with a 300 ns time
       constant (it agrees after one repeat) and on one that never settles
       (it fails), with window differences of 1.9 and 2.1 mV, and the
       longest stop that every EMI bench prints.
   * - 11
     - Nothing makes the envelope detector deliver the input level that the
       amplifier needs.
     - serious
     - The detector's quiescent output must lie within 20 mV of vcm, as a row
       of the project's own, and a bench runs both blocks connected.
     - Later issue, held in the pending list as brief:envdet_interface.
   * - 12
     - The window check with the tail's RF swing has no solution at the
       required threshold.
     - serious
     - Step 4 holds the DC window from vcm - 70 mV to vcm + 170 mV at every
       corner and at the slow and cold crossing. Operation under RF is left
       to the EMI benches.
     - The window bench at every corner (rows window_low and window_high) and
       in step 9 at the crossing too, and the sizing tests of an edge 1 mV
       past each end of the target. The tables' saturation window is printed
       beside it, and where it does not hold the target the case is listed
       as sizing:tail_saturation.
   * - 13
     - On SG13G2 the tail-node capacitor fault may not break the 6 dB row.
     - serious
     - Step 8 checks both faults in transient and moves the split at most
       three times.
     - On SKY130 the no_tail_cap and half_filter_r fault entries of sign-off,
       and the fault copies of step 8, whose margins the candidates' table of
       the sizing report prints. On SG13G2 the same fault
       entries in ``signoff/opamp_sg13g2.toml``, which cannot judge them yet
       because the reference's 100 MHz search needed more than the 20
       transients that the method then allowed, and the hand split of ``hodemir split --kit sg13g2``, whose clean and
       faulted margins the sizing report prints: in the one attempt of three
       that reaches 8 dB (the pair at 1 um with RF four times, 11.36 dB at
       ff_cold), neither fault is caught (no_tail_cap 10.61 dB and
       half_filter_r 5.73 dB at ff_cold), and that attempt misses the
       unity-gain frequency at ss_hot (``doc/split_sg13g2.json``). Held in
       the pending list as sizing:sg13g2_split_reach and
       sizing:sg13g2_split_faults. Step 8 on SG13G2 is a later issue, held as
       brief:sizing_step_8_sg13g2.
   * - 14
     - A trial SG13G2 sizing reaches only 51 to 54 dB of DC gain.
     - serious
     - The second stage is cascoded on both kits (MN6C, biased by MPC into
       MNC over MND). The sizing prints the saturation margins of MN6 and
       MN6C at every corner with the input at the low end of the window
       target.
     - On SKY130 the sizing report's gain and cascode margins at every
       corner, and the dc_gain row by the loop bench at every corner in
       sign-off and in step 9. On SG13G2 the same figures in
       ``doc/sizing_sg13g2.md`` (85.8 dB at ss_hot in step 9 on the
       schematic) and the dc_gain row of ``signoff/opamp_sg13g2.toml`` on the
       schematic.
   * - 15
     - The 2 dB scan can step over a hump narrower than 2 dB.
     - serious
     - A golden-section search locates each falling peak above shift_v / 2.
     - Tests of the search on a 1 dB wide hump peaking at 101 mV at eight
       phases of the 2 dB grid (found every time) and at 99 mV (no crossing).
   * - 16
     - The sizing's EMI transients run without the pair's well capacitance.
     - serious
     - The sizing adds an estimate of the tail's capacitance to vss (the
       drawn pair's n-well at the kit's Magic area capacitance, the edge of
       its n-tap ring and its tail wiring) as an include inside emi_opamp,
       which the LVS netlist never contains, in step 9's benches and in every
       candidate of step 8.
     - The test of the estimate against sign-off's extraction of the same
       input_pair within 20 % (``tests/test_tail.py``), the test that the
       include sits inside emi_opamp and leaves xschem's netlist unchanged,
       and the EMI rows on the extracted top cell in sign-off, which the
       sizing report prints beside the schematic's with the extracted
       tail-to-vss capacitance and the estimate. The predictor's own tail
       capacitance is a later issue, held in the pending list as
       brief:predictor_ct.
   * - 17
     - The interdigitated primitive cannot draw the MN4 to MN1 finger ratio.
     - serious
     - The primitive draws a row of two-finger units, each a drain between
       two sources, in the order A B B A. Unequal counts are drawn with the
       larger device's extra units beside the row's centre and an odd one at
       the centre itself, all on one diffusion. The pair and MN1 are rounded
       to multiples of four fingers.
     - Tests that draw MN1 against MN4 in both orders and count the drawn
       gates and drain strips of each device in the GDS against xschem's
       netlist, a test that the extra units mirror about the centre within
       the grid, and a hand-drawn row with its drains beside the dummies that
       the drain-strip count refuses.
   * - 18
     - The window allowance and the detector's output rules contradict each
       other at their limits.
     - serious
     - The window target is vcm - 70 mV to vcm + 170 mV, which holds the
       detector's tolerance and largest shift with 50 mV on both sides.
     - The sizing's window target. The connected bench is a later issue, held
       in the pending list as brief:envdet_interface.
   * - 19
     - Sizing steps 4 and 9 have no exit when a row is out of reach.
     - serious
     - Every loop of the sizing stops after its count from the design file
       (eight rounds on the tables, six window moves among them, and eight
       simulation rounds of the schematic), keeps the best sizing and prints
       each shortfall, which stays in the pending list.
     - Sizing tests with a gain target that cannot be met, which must stop
       within two rounds on the tables and within one simulation round, and
       print the shortfall on the command line and in the report.
   * - 20
     - The loop-gain probe cannot see the 4-transistor load's own loop.
     - serious
     - The load's natural frequency and damping are held at every corner
       (damping 0.7 to 1.4, natural frequency at least six times the
       unity-gain frequency), and the step bench looks for ringing.
     - The load bench (AC current into node a, second-order fit on node b)
       and the step bench (10 mV step, ringing of node a and out over the
       last 1 us) at every corner, with the rows load_damping and
       step_ringing; tests of the fit on known second-order sections and
       against the formula of step 7 from an operating point within 20 %.
   * - 21
     - Above its range the detector drives the amplifier's input out of the
       window.
     - moderate
     - The connected bench applies a 1 V carrier for 10 us and requires the
       follower to recover within 20 us.
     - Later issue, held in the pending list as brief:envdet_interface.
   * - 22
     - The equal-current reference is robust, so the filter must carry the
       100 MHz margin. With the design file's filter (RF 4 kOhm, a 125 MHz
       corner) the SKY130 amplifier reached 0.51 dB at tt on the schematic
       and -0.46 dB after extraction.
     - serious
     - Step 8 sizes the symmetric filter, the tail-node capacitors and the
       compensation together, from ranges in the design file, and checks each
       candidate in transient at tt, ss_hot and ff_cold with the tail's
       parasitic estimate included.
     - ``hodemir immunity --kit sky130`` and its committed result
       ``designs/immunity_sky130.json``, whose candidates' table the sizing
       report prints, sign-off's 100 MHz row and both EMI faults on the
       extracted amplifier in CI, and ``hodemir perturb`` with CT2 wired to
       vss and the sizing held, whose margins and CMRR the sizing report
       prints.
   * - 23
     - The filter on the inverting input is inside the loop. RF1 at 16 kOhm
       with the compensation as built gave 53 deg at ff_cold, and raising RZ
       or CC alone broke the loop.
     - serious
     - The tables' loop model counts both filters and the inp_f path through
       the tail-node capacitors, CC and RZ move as pairs in the ranges of
       step 8, and every candidate is judged by the loop benches.
     - The loop bench on every simulated candidate at every sign-off corner,
       printed beside the model's figures in the candidates' table, and the
       test of the model's filter term against the loop bench at tt
       (``tests/test_loop_filter.py``).
   * - 24
     - Guard bands were ranked above the specification: the one SKY130
       attempt that met the 100 MHz row was dropped for a guard band.
     - serious
     - Step 9 and step 8 keep the sizing that misses the fewest binding rows
       at the specification's limit, then the one with the fewest guard-band
       shortfalls.
     - Tests with two rounds and two candidates in either order, one short of
       a guard band and one missing a row (``test_step_9_keeps_the_round_that_meets_the_rows``
       and ``test_a_row_outranks_a_guard_band``).
   * - 25
     - Shallow lobes of -53 to -63 mV exhausted the count of 20 transients,
       so several rows had no value.
     - serious
     - The count is 40 transients a design, frequency and corner, and every
       bench prints its count.
     - The search tests with a -60 mV lobe before the crossing and with a
       curve that needs one transient past the count, and the counts in the
       candidates' table and the CI log.
   * - 26
     - An asymmetric filter trades CMRR for margin (34 dB on SKY130, 20 dB on
       SG13G2 at 1 MHz).
     - moderate
     - Step 8 searches symmetric splits only (one list of RF and CF for both
       inputs).
     - The rejection bench on every simulated candidate, whose least CMRR at
       1 MHz the candidates' table prints.
   * - 27
     - On SG13G2 the 8 dB split left the tail-node capacitor fault uncaught
       (7.38 dB without CT at ff_cold).
     - serious
     - Step 8 may also move the pair's bias there, and a fault that the chosen
       split survives stays listed.
     - The SG13G2 immunity sizing is a later issue, held in the pending list
       as brief:sizing_step_8_sg13g2.
   * - 28
     - Step 9 in CI without the figures that step 8 measured would steer by
       stale extracted figures and fail [[rebuilt]].
     - serious
     - The immunity file holds the split, every candidate's figures and the
       sizing that they were measured on. ``hodemir size`` holds its split,
       takes its 100 MHz figures, and fails with the command to run when its
       own sizing differs. ``make`` runs no EMI bench.
     - Tests of a stale file (a device, a capacitor and a resistor changed
       in turn), which must fail and name ``hodemir immunity``, and of a
       missing and a garbled file.
   * - 29
     - Budget lines sat below the measured runs.
     - serious
     - The plan's budget lines carry measured figures, and CI prints the time
       of every step.
     - The step times in every CI log, and the closing note's report of any
       step that outgrows its line (pending row brief:ci_budget).
   * - 30
     - Ordering the candidates by the weak-region prediction would spend the
       count on large tail-node capacitors, which buy EMIRR and not threshold.
     - moderate
     - Candidates are ordered by the share of the drive that reaches inp_f at
       100 MHz at the worst corner, one AC run each (``benches/share.sp``).
     - The share column of the candidates' table, and the test of the order
       by share, then area, in either order.
   * - 31
     - A loop gate at the limits would drop the only SG13G2 split, because
       the model's tolerance is 20 % and 8 deg.
     - moderate
     - The loop model drops a candidate only below 4.0 MHz or 47 deg at a
       sign-off corner, and its figures are printed beside the simulated ones
       at every corner.
     - The test of the drop just past each floor, and the candidates' table
       with predicted and simulated loop figures at every corner.
   * - 32
     - EMIRR at 100 mV peak lies below the solver's resolution with a strong
       filter.
     - moderate
     - The EMIRR bench raises the amplitude 6 dB at a time inside the
       predictor's valid range and refers the shift back by the
       amplitude-squared law.
     - Later issue with the predictor, held in the pending list as
       brief:predictor.
   * - 33
     - The corners of the two kits' splits were stated on different bases.
     - minor
     - Both corners are stated from RF and CF alone.
     - The candidates' table gives RF and CF of each candidate, from which the
       corner follows.
   * - 34
     - Steps 1, 2 and 8 all set CC and RZ, so step 9 could restore its own CC
       with step 8's RZ.
     - minor
     - Step 8's CC and RZ are fixed inputs of steps 1 and 2, and a candidate
       is sized whole with them held.
     - A sizing test that holds CC and RZ from a split through three rounds
       of step 9 that size the pair again
       (``test_cc_and_rz_are_held_through_step_9``).
   * - 36
     - At -40 C and 1.62 V the tail source enters triode, and the unity-gain
       frequency falls below 5 MHz.
     - serious
     - The pair runs at gm/ID 17 and L = 1 um, for a lower source-gate
       voltage.
     - The row ugf_cold_low_supply at every sign-off corner.
   * -
     - A source resistance at ``inp`` adds to RF1 inside the follower's loop
       through CT1 and lowers the unity-gain frequency.
     - moderate
     - The README states that the rows hold for a low-impedance source.
     - No bench runs from a source resistance.
