Design review
=============

The plan was reviewed once before design work started, by reviewers who had no
part in it and who read only the requirements and the plan. Each row of the
first table is a case that they showed, given by its failing case, with the fix
that the plan took and the test or run that covers it. The figures in that
table come from their trial sizings on the installed kit models. A second set of
cases was found by reading the plan and the specification, without simulation,
and is listed in the second table.

Only the first two SKY130 cells are built so far. The input_pair cell holds MP1
and MP2 interdigitated with dummies in a small n-well on the tail net, inside an
n-tap ring on tail and a p-tap ring on vss. The load_mirror cell holds MN1 to
MN4 of the 4-transistor load with the C1 and C2 MIM arrays, inside a p-tap ring
on vss. Both are drawn by the project's klayout.db primitives and are clean in
DRC, LVS and extraction in ``signoff run``. Their sizes in the SKY130 design file
are first sizes from a hand calculation. The lookup tables, the sizing, the
benches and the predictor come in later issues, and every covering test that is
not built yet stands in the pending list (``signoff/pending``) under the key
given.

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
       -40 C and 1.62 V. MN1 and MN4 are sized now at gm/ID near 24
       (16 fingers, L = 1 um). The plan also takes the tail's RF swing off
       the window, which case 4 of the second table revisits.
     - A DC bench that sweeps the follower's input and reports the window at
       each corner, a test that the window contains vcm with margin, and a
       sizing-report line with the edges. Later issue, held in the pending
       list as brief:window_bench.
   * - 2
     - The unequal drain voltages of MN1 and MN4 give -7.0 to -7.7 mV of
       systematic offset on SKY130, and 10.4 mV of \|mean\| + 3 sigma against
       the specification's 8 mV.
     - serious
     - Step 5 budgets the systematic term at every corner, cancels its nominal
       part with the finger ratio of MN4 to MN1, and sets the first-stage
       lengths from the residual. Matched cascodes on MN1 and MN4 are the
       fallback above 1.5 mV of residual.
     - The offset row's mean at every corner on the schematic and after
       extraction, and a test that the predicted systematic offset agrees with
       the simulated mean within 1 mV at tt. Later issue, held in the pending
       list as brief:systematic_offset.
   * - 3
     - Device current does not scale with width unless the finger width is
       fixed (on SG13G2 one sg13_lv_pmos at w = 64u carries 0.13 uA with one finger and
       22.6 uA with eight).
     - serious
     - One finger width per device type and kit, with the same finger count in
       the schematic and the layout. This is in place on SKY130, where the
       schematic writes w = fingers x 5 um with nf = fingers for nmos and pmos.
     - The LVS check of ``signoff run`` compares the device sizes of the layout
       against the schematic, and both views draw the finger count of the
       design file. Because LVS merges parallel devices, a test of the project
       counts the drawn gates of each cell against the schematic's nf by
       length. A test that one multi-finger device
       at its sized bias matches the table within 5 % in ID and gm on both
       kits is a later issue, held in the pending list as
       brief:lut_finger_test.
   * - 4
     - A 2 V search ceiling caps the printable margin at 3.9 dB over a
       reference that first fails near 1.28 V, so every margin row fails.
     - serious
     - The reference is searched first and the amplifier up to four times the
       reference's threshold, where a threshold not reached is printed as that
       bound (a margin of at least 12 dB). Bisection replaces log-log
       interpolation across a sign change. The step rule is taken up again in
       case 1 of the second table.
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
       issue, held in the pending list as brief:predictor_ct.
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

Cases from a second review
--------------------------

These cases were found by reading the plan and the specification. Their figures
come from that reading. None of the four has been simulated or run, and nothing
that they concern is built yet.

.. list-table:: Cases from a second review
   :header-rows: 1
   :widths: 4 36 12 48

   * - No.
     - Case
     - State
     - What is done
   * - 1
     - Steps by factors of two can step over a hump in the shift above
       shift_v, so a search can report a 6.3 dB margin where the real margin
       is -2.7 dB.
     - not built yet
     - The threshold search does not exist yet. The plan for it is to scan the
       amplifier upwards in steps of at most 2 dB to at least twice the
       reference's threshold and to refine the first crossing. Its tests are to
       include a synthetic curve with a hump above shift_v. Held in the pending
       list as brief:emi_search.
   * - 2
     - Strong RF slows the loop (the time constant grows from 27 ns to about
       250 ns), so the average can be taken before the output settles and read
       74 % of the final shift at 100 MHz.
     - not built yet
     - The plan is to extend each run until the averages of two successive
       windows, spaced by at least the slowed time constant, agree within
       2 mV, and to fail the bench otherwise. Held in the pending list as
       brief:emi_settle.
   * - 3
     - Nothing makes the envelope detector deliver the op-amp's vcm (0.45 V on
       SKY130, 0.40 V on SG13G2), and a detector at mid-supply would collapse
       the op-amp's tail at 1.62 V.
     - not built yet
     - The plan is that the detector's quiescent output must be vcm within a
       tolerance, with a stated polarity and largest shift, checked in a bench
       of both blocks connected. Held in the pending list as
       brief:envdet_interface.
   * - 4
     - The input-window check with the tail's RF swing taken off has no
       solution at the required threshold, because it needs a window over
       1.04 V wide where the trial slow and cold window was 0.12 V.
     - not built yet
     - The plan is that step 4 checks the quiescent window with a stated DC
       allowance for offset and signal, that operation under RF is judged by
       the transient threshold search, and that the swing calculation stays
       only in the validity label of the predictor. Held in the pending list
       as brief:window_rf_allowance.
