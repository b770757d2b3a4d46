==================
FURL design review
==================

The FURL stage is the cyclic RSD converter stage of the dissertation
"Systematic design of analog low-power circuits in CMOS using a capacitive
sensor readout" (section 5.3.3), redrawn on IHP SG13G2 at 1.2 V. Its plan was
reviewed before any design work for normal operation, for limits and mode
changes, and for budgets. Every finding below was shown with a concrete failing
case, the plan was then fixed, and no requirement was eased.

A finding is covered once the test or run named for it exists and runs. Until
then the finding stands in ``signoff/pending`` under the release key given in its
row, and the step that brings the test is named from the plan's release steps
(the architecture, section 8).


1. Review of the plan
=====================

The findings of the review, their fixes and their coverage are listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - References at 0.7 V and 0.5 V subtract D x 0.2 V instead of
       D R = D x 0.4 V. At Vin = +0.30 V the second residue is 0.60 V, outside
       the swing, and every input above 0.2 V gives the top code.
     - serious
     - vrefp = 0.8 V and vrefm = 0.4 V. The binding residue_error row is added
       to the specification, because settling and wake-up compare the residue
       only with itself.
     - The residue_error row (stage_gain bench), and the behavioural loop run
       over +/-R with comparator offsets of +/-90 mV, which must keep
       \|residue\| <= R in every cycle and show no missing code.
     - Not written yet. stage_gain comes with step 7 and runs extracted from
       step 8, the loop run with step 10. Open as ``release:bench:stage_gain`` and
       ``release:test:rsd_residue_bound``.
   * - R2
     - The x2 load left out the sample-and-hold capacitor C2a. With 1.77 pF the
       residue settles in about 500 ns at ss_hot, and the slew current per
       output is I_F - I_T/2 (about 4 uA), not the tail current.
     - serious
     - C_SH = C, an input pair at gm/ID >= 22, gm = 170 uS at tt (142 uS at
       the slowest corner), folding sources near the tail current and 40 ns of
       slewing in the phase budget.
     - stage_settle on the extracted stage with the sample-and-hold attached,
       at all five corners.
     - Not written yet, steps 7 and 8. Open as ``release:bench:stage_settle``.
   * - R3
     - The constant-gm bias current rises 29 % at ff_hot with bcs rppd, which
       puts the stage at about 60.5 uA there.
     - serious
     - The tt total stays at or below 46 uA (42.5 uA planned). The sizing code
       prints the budget at all five corners, and the stage moves to the
       combined one-amplifier stage (the dissertation's figure 5.26) if
       ff_hot exceeds 57 uA.
     - The sizing code's budget table, and the active_current row at every
       corner (stage_power bench).
     - Not written yet. The budget table comes with step 4, stage_power with
       steps 7 and 8. Open as ``release:test:current_budget`` and
       ``release:bench:stage_power``.
   * - R4
     - With the clock starting in the hold phase at pd release, bias start-up
       and slewing leave the S&H 5.5 to 5.8 time constants at ss_hot. The
       first residue never enters the 0.1 % band and wake_us reads 3 us.
     - serious
     - The conversion starts with a sampling phase, in which the input is
       tracked without the amplifier and both CMFBs are reset. The first
       residue is due at t0 + 1.4 us.
     - stage_wake at all five corners with inputs of +/-0.9R and R/4 + 2 mV,
       and the startup_removed fault, which must still fail wake_up.
     - Not written yet. stage_wake comes with steps 7 and 8, the fault entry
       with step 5. Open as ``release:bench:stage_wake`` and
       ``release:fault:startup_removed``.
   * - R5
     - The four-capacitor CMFB corrects only part of an error per cycle, and
       power-down leaves 0.6 V on its sense capacitors. The first hold settles
       at a common mode of about 0.87 V (0.95 V at ss_cold), the PMOS output
       devices enter triode, and recovery takes about 12 cycles.
     - serious
     - The three-capacitor CMFB of the dissertation's figure 5.23 in its
       full-reset form. The level-shift capacitor is recharged from a bias
       replica in every reset, the sink gate is kept off the pd pull-downs,
       and a reset phase comes before the first hold.
     - stage_wake with the CMFB nodes started at 0 V and at 1.2 V and after a
       sleep of 100 us, printing the output common mode at the end of the
       first hold.
     - Not written yet, steps 7 and 8. Open as ``release:bench:stage_wake_cmfb``.
   * - R6
     - A strobe 20 ns before the end of the hold leaves -1.5 % of kickback on
       the S&H output for each comparator. The x2 stage samples about
       0.97 VSH, which is about 10 mV of residue error at 0.9R.
     - serious
     - The comparators strobe about 250 ns into the hold phase, which leaves
       more than five time constants for the kickback to decay.
     - A bench pair with the comparators connected and disconnected at
       ss_cold, agreeing within 0.05 %, and the residue_error and gain_error
       rows, which run with the comparators connected.
     - Not written yet. The comparator comes with step 6, the bench pair with
       step 7. Open as ``release:bench:stage_kickback``.
   * - R7
     - xschem writes the absolute path of the schematic into every netlist,
       so a netlist committed from one folder never equals the one CI builds,
       and [[rebuilt]] fails on every landing.
     - serious
     - The netlist step (make netlists) replaces the path with the one
       relative to the project root.
     - ``tests/test_netlist.py`` netlists the tree from two folders and requires
       equal files. The [[rebuilt]] entry of ``signoff/furl.toml`` compares the
       committed netlists with freshly built ones.
     - In place. Both passed for the two primitive netlists in the CI run
       recorded in doc/runs/ci_time.rst.
   * - R8
     - With trnoise in every bench, 3 us stretched phases and a ramped offset
       measurement, one signoff run needs about 5 hours of CPU. The noise
       would also make wake_us random.
     - serious
     - trnoise only in the noise bench and the characterisation, the offset
       by bisection on a static input, stretched phases of 1 us and the
       power-down current from an operating point. The first extracted stage
       run is timed and multiplied by the run count.
     - The CI run pinned to two cores (taskset -c 0,1), with its time in the
       run report and below 45 minutes.
     - Not written yet. The first extracted stage run is timed in step 8.
       Open as ``release:test:ci_time``.
   * - m1
     - At L = 0.13 um the NMOS cascode loses a factor of 2.2 to 2.4 in gm ro
       and the PMOS one 5 to 9, less than the plan said. The gain still falls
       from about 63 dB to about 49 dB.
     - minor
     - The sizing code prints the faulted gain at every corner.
     - The ota_cascode_l_min fault entry.
     - Not written yet. The faulted gain is printed from step 4, the fault
       entry comes with step 5. Open as ``release:fault:ota_cascode_l_min``.
   * - m2
     - The kit's NMOS gm ro of 15 to 29 limits the folded cascode to about
       59 dB at L = 1 um and 63 dB at L = 2 um. The 0.1 % gain-error stretch
       row needs about 76 dB.
     - minor
     - L >= 2 um on every source and cascode. The stretch row is recorded as
       unmet with this analysis, because it needs gain boosting.
     - The ota_dc_gain row at every corner (ota_ac bench) and the gain_error
       stretch row.
     - Not written yet. ota_ac comes with step 4 and runs extracted from
       step 5, gain_error with steps 7 and 8. Open as ``release:bench:ota_ac``
       and ``release:row:gain_error``.
   * - m3
     - The leakage sum left out gate tunnelling (about 0.47 nA/um2 at tt and
       1.75 nA/um2 at ff on NMOS gates at 1.2 V), and short PMOS devices leak
       up to 0.45 nA/um at ff.
     - minor
     - The leakage sum counts gate area at full oxide voltage, and the pd
       devices are kept small.
     - The power_down_current row at ff, 27 C (stage_power bench).
     - Not written yet, steps 7 and 8. Open as ``release:bench:stage_power``.


2. Later review of the plan
===========================

A later review of the fixed plan found one more gap, which is listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - No bench checks a residue after the first cycle, so the inversion, the
       rotation and the recirculation can ship broken. The residue_error
       inputs all give D = +/-1, so D = 0 is only seen as a slope in a
       stretch row.
     - serious
     - A binding transistor-level bench of the project's own runs a whole
       conversion through the inversion and all three rotations and compares
       every decision and residue with the ideal recursion. The residue_error
       inputs of the project include a D = 0 point.
     - stage_conversion, and the project's own residue row with an input
       inside the D = 0 region (\|Vin\| < R/4).
     - Not built yet, because the stage does not exist. Steps 7 and 8. Open
       as ``release:bench:stage_conversion`` and ``release:row:residue_error_d0``.

Note that the locked residue_error row of the specification names its inputs
(+/-0.35 V and +/-0.12 V), and all of them lie outside the D = 0 region. The
D = 0 point therefore goes into the project's own row, and the locked row is
left as it is.
