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
     - The sizing code prints the budget at every corner
       (``python3 -m furl.sizing``), 56.5 uA at ff_hot over a conversion.
       stage_power is not written yet and stays open as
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
     - ota_ac runs on the schematic at every corner (70.3 dB at ff_hot) and
       runs extracted from step 5, open as ``furl:spec:ota_dc_gain``.
       gain_error comes with steps 7 and 8, open as ``release:row:gain_error``.
   * - m3
     - The leakage sum left out gate tunnelling (about 0.47 nA/um2 at tt and
       1.75 nA/um2 at ff on NMOS gates at 1.2 V), and short PMOS devices leak
       up to 0.45 nA/um at ff.
     - minor
     - The leakage sum counts gate area at full oxide voltage, and the pd
       devices are kept small.
     - The power_down_current row at ff, 27 C (stage_power bench).
     - Not written yet, steps 7 and 8. Open as ``release:bench:stage_power``.


2. Second reading of the plan
=============================

A second reading of the fixed plan brought the cases in the table below, of
which L1 is the project's own entry of the first.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - The settling, wake-up, gain and residue_error benches read only the
       first residue, which uses neither the inversion nor the rotation. A
       schematic whose inversion switches do not cross, or whose rotation
       picks the wrong feedback capacitor, passes every row, and LVS matches
       the layout to the same wrong schematic. The residue_error inputs all
       give D = +1 or -1.
     - serious
     - The stage_conversion bench runs a whole 9-bit conversion through the
       inversion and all three rotations at three inputs, one of them inside
       the D = 0 region, and checks each cycle on its own (D4). The project's
       own residue row adds an input inside the D = 0 region (the
       architecture, section 7.7).
     - stage_conversion, and the project's own residue row with a D = 0
       input. L1 holds the same case and shares this coverage.
     - Not written yet, steps 7 and 8. Open as
       ``release:bench:stage_conversion`` and ``release:row:residue_error_d0``.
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
   * - C2
     - The gain budget took the output resistance from the NMOS cascode and
       sink alone, but the input pair's ro also loads the folding node (the
       dissertation's equation 5.89). Unboosted, with ideal bias and CMFB,
       the amplifier reaches 60.9 dB at tt and 59.6 dB at ff_hot, so the
       60 dB row has no margin and fails at the swing edges.
     - serious
     - The NMOS cascodes are gain-boosted as in the dissertation's
       figure 5.29. The PMOS side is made strong by a 20/0.5 um input pair,
       80/4 um folding sources and a tracking cascode bias that holds the
       folding node at about 0.97 V. The target is at least 66 dB at the
       weakest corner (the architecture, sections 4.5 and 5.2).
     - The ota_dc_gain row at every corner (ota_ac bench), the sizing code's
       gain table with the faulted gain, and the ota_cascode_l_min fault
       entry.
     - The gain table is printed, and ota_ac runs on the schematic at every
       corner (70.3 dB at ff_hot). ota_ac runs extracted and the fault entry
       comes with step 5. Open as ``furl:spec:ota_dc_gain`` and
       ``release:fault:ota_cascode_l_min``.
   * - C3
     - In power-down the outputs were clamped to vcm and the CMFB-driven
       sinks were not pulled low, so only the off NMOS cascodes stood between
       vcm and VSS. Four 8 um cascodes at L = 2 um leak about 21 nA at tt and
       90 nA at ff there, and a bench that measures the supply alone never
       sees it.
     - serious
     - The sink gates are pulled to VSS in power-down, which the full-reset
       CMFB allows, and the outputs are clamped to VSS (d2). The figure
       idd_pd_na sums the currents from every pin that the bench drives, with
       vcm, the references and the threshold pins included, and the leakage
       sum of the sizing code counts the same paths (the architecture,
       sections 3, 4.7 and 5.2).
     - The power_down_current row at 27 C (stage_power bench).
     - Not written yet, steps 7 and 8. Open as ``release:bench:stage_power``.
   * - C4
     - The plan did not say how the decisions read after the inversion. For
       Vin = +0.3 V they are +1 and then -1, and a user who adds D R/2^i
       directly gets 0.1 V instead of 0.3 V.
     - minor
     - The port table states that dhi and dlo are the raw decisions and that
       inv is high in the sampling phase of the second cycle. The user negates
       every decision after the first, so Vin = D1 R/2 - D2 R/4 - D3 R/8 and
       so on. The stage_conversion bench, the Verilog-A model and the
       datasheet use this convention (the architecture, section 5.7).
     - stage_conversion, which rebuilds Vin from the decisions within 1 LSB,
       and the comparison of the Verilog-A model with the transistor-level
       stage.
     - Not written yet. stage_conversion comes with step 7, the Verilog-A
       model with step 9. Open as ``release:bench:stage_conversion`` and
       ``release:view:furl_stage_veriloga``.

Note that the locked residue_error row of the specification names its inputs
(+/-0.35 V and +/-0.12 V), and all of them lie outside the D = 0 region. The
D = 0 point therefore goes into the project's own row, and the locked row is
left as it is.


3. Review of the changed plan
=============================

A review of the plan as changed after the second reading brought the findings
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - The PMOS cascode gate must sit at the folding node minus its Vsg
       (0.538 V at tt, 0.474 V at ss_cold, 0.613 V at ff_hot). An NMOS-input
       booster with its gate at the folding node has its common source at
       0.65 to 0.82 V for a 1/1 um input, so its output cannot come down to
       that level and it has no gain at any corner.
     - serious
     - Only the NMOS cascodes are boosted, each by a PMOS-input booster with
       a 0.5/2 um input pair, which leaves its output device 51 mV or more.
       The PMOS cascodes take their gate from a tracking replica, and their
       side is made strong by the 20/0.5 um input pair and 80/4 um folding
       sources. The probe with ideal boosters of gain 10 gave 69.8 dB at tt
       and 68.0 dB at ff_hot (the architecture, sections 4.5 and 5.2).
     - The booster margin in the sizing code at every corner, and the
       ota_dc_gain row (ota_ac bench).
     - The sizing code prints the booster margin at every corner
       (``python3 -m furl.sizing``, the OTA datasheet), 60 mV or more. ota_ac
       runs on the schematic at every corner and extracted from step 5, open
       as ``furl:spec:ota_dc_gain``.
   * - D2
     - Power-down leaves every bias line at a rail. The cascode gates are
       310 fF (PMOS, x2 OTA) and 120 fF (NMOS) and the sample-and-hold sink
       gates about 300 fF each, and a 0.3 uA booster needs 440 to 500 ns to
       slew its gate. The sample-and-hold is not settled at the end of its
       first hold, and wake_us reads 3 us.
     - serious
     - Every bias line must reach its level within 250 ns of pd release at
       the slowest corner. The sizing code prints the capacitance, the drive
       at pd release and the charging time of every line at every corner,
       the bias generator gives that drive within its 3 uA of the budget, and
       the boosters slew their gates with their own tail. The wake bench
       prints the sample-and-hold output at the end of the first hold (the
       architecture, section 4.8).
     - stage_wake at all five corners, and the sizing code's table of bias
       lines.
     - The sizing code prints the line table at every corner
       (``python3 -m furl.sizing``), every line within 250 ns at the slowest
       corners. The wake drive moved outside the 3 uA (section 4, E1).
       stage_wake is not written yet and stays open as
       ``release:bench:stage_wake``.
   * - D3
     - The x2 OTA draws twice its folding current, and the folding current
       must be at least the tail, so 15.4 uA of tail costs 30.8 uA, not
       28 uA. With boosters sized for their real gate loads the total passed
       57 uA at ff_hot.
     - serious
     - The 20/0.5 um input pair gives 202 uS at tt from 7.7 uA per device.
       With a 15.5 uA tail and two boosters of about 0.5 uA for each OTA, the
       budget is 41.5 uA at tt and about 53.5 uA at ff_hot. The stage still
       moves to the one-amplifier stage if ff_hot exceeds 57 uA (the
       architecture, sections 4.3 and 4.4).
     - The sizing code's budget table at every corner, and the active_current
       row at every corner (stage_power bench).
     - The sizing code prints the budget at every corner
       (``python3 -m furl.sizing``), 56.5 uA at ff_hot over a conversion.
       stage_power is not written yet and stays open as
       ``release:bench:stage_power``.
   * - D4
     - A comparison of every decision and residue with one ideal recursion
       from Vin fails a correct stage. At +0.05 V the second sample sits on a
       threshold, at +0.3 V every later residue is ideally 0 V and any error
       doubles each cycle, and at -0.27 V a first-residue error of 0.63 mV
       flips the seventh decision.
     - serious
     - Each cycle is checked on its own. The residue is compared with
       2 s_k - D_k R from the measured sample and the decision taken, the
       second sample with the negated first residue, and each decision with
       the ideal one only where the sample lies more than 20 mV from a
       threshold. The input rebuilt from the decisions must equal Vin within
       1 LSB, and the largest residue error of any cycle is a binding row of
       the project's own configuration (the architecture, section 7.7).
     - stage_conversion.
     - Not written yet, steps 7 and 8. Open as
       ``release:bench:stage_conversion``.
   * - d1
     - The port table defined the decisions on the residue, but the
       comparators see the sample-and-hold output, which is the negated
       residue from the second cycle on.
     - minor
     - The decisions are defined on the sample-and-hold output. A high dhi
       means that output lies above +R/4 and a high dlo that it lies below
       -R/4, with D = dhi - dlo (the architecture, section 5.7).
     - stage_conversion, which judges each decision against the measured
       sample, and the comparison of the Verilog-A model with the
       transistor-level stage.
     - Not written yet. stage_conversion comes with step 7, the Verilog-A
       model with step 9. Open as ``release:bench:stage_conversion`` and
       ``release:view:furl_stage_veriloga``.
   * - d2
     - Pulling the sinks low cut only about 27 % of the leakage from vcm,
       because a long NMOS in this kit conducts at Vgs = 0. Four paths still
       took 30 nA at ff.
     - minor
     - The outputs are clamped to VSS in power-down and the vcm and reference
       switches are open, so no path from vcm or a reference remains (the
       architecture, sections 4.7 and 5.2).
     - The power_down_current row at 27 C, which counts the vcm and reference
       pins (stage_power bench).
     - Not written yet, steps 7 and 8. Open as ``release:bench:stage_power``.
   * - d3
     - The faulted gain cannot be predicted by scaling equation 5.89, because
       the cascode at L = 0.13 um needs about 0.1 V more gate voltage and its
       booster may clip.
     - minor
     - The sizing code simulates the faulted OTA at transistor level, and
       ota_dc_gain is the smallest gain at differential outputs of -R/2, 0
       and +R/2. The probe with real boosters gave 51.0 to 55.9 dB over the
       five corners with the fault (the architecture, section 4.5).
     - The ota_cascode_l_min fault entry, and the faulted gain in the sizing
       code's gain table.
     - The sizing code prints the faulted gain as an equation estimate
       (50.8 dB at ff_hot). The transistor-level run comes with the
       schematic of step 4 and the fault entry with step 5. Open as
       ``release:fault:ota_cascode_l_min``.
   * - d4
     - With the boosters' unity-gain frequency at about 2 MHz, the pole-zero
       doublet took the settling at the slowest corner from 337 ns to 346 ns
       against 340 ns.
     - minor
     - Each booster is sized for its real gate load, about 6 uS for 120 fF at
       about 0.5 uA, so that its unity-gain frequency lies above the
       closed-loop bandwidth of the x2 stage (about 4 MHz) and below the
       OTA's non-dominant pole. The schematic must settle within 330 ns at
       every corner (the architecture, sections 4.3 and 4.5).
     - ota_settle, and stage_settle at all five corners, where a slow doublet
       shows as a long tail outside the 0.1 % band.
     - ota_settle meets its 330 ns on the schematic at every corner
       (315.5 ns at ss_cold). stage_settle comes with steps 7 and 8, open as
       ``release:bench:stage_settle``.


4. Review of the sizing change
==============================

The sizing code of step 4 changed the plan in four places: the folding node
level and its replica, the booster reference, the wake-up drive of the bias
lines, and the start-up. One reviewer read the requirements, the plan and the
change as first written, and brought the findings in the table below. The
sizing code was then changed as the fix column says, and
``python3 -m furl.sizing`` on the commit that carries this file gives the
figures quoted there.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - E1
     - The wake-up drive was a set of follower buffers drawing 57 to 107 uA
       outside the static budget. If they ran through the first sampling
       phase, a nine-cycle conversion from pd release would average 61.7 uA
       at ff_hot against the 60 uA row, and a 250 ns window still gave
       58.9 uA, past the 57 uA point of the one-amplifier fallback.
     - serious
     - The followers are gone. Each reference diode runs as parallel copies
       of itself during a 250 ns one-shot after pd release, with the copies'
       gates counted on the line. The sizing code prints the mean current
       from pd release to the ninth residue, with the copies' charge, and
       applies the 57 uA rule to it: 56.5 uA at ff_hot (5.6 pC of wake
       charge).
     - The mean-current table of the sizing code, and stage_power at all
       five corners over the same window.
     - Printed now. stage_power is open as ``release:bench:stage_power``.
   * - E2
     - A PTAT folding-node drop and a PTAT sink level left the two cascodes
       0.16 V each at R and 85 C. The NMOS cascode dropped out of saturation
       at -R, the booster with 31 mV of margin clipped, and the sinks got
       0.155 V at ss_cold against the 0.15 V rule.
     - serious
     - The folding node sits at 1.02 V at tt (drop still PTAT, for the folding
       sources in weak inversion). The sink level is the sink's own
       saturation voltage plus 60 mV. PMOS devices are at L = 1 um and the
       cascodes in weak inversion. The gain at R is held to 63 dB and the
       booster margin to 50 mV: 67.7 dB at R and 60 mV or more at every
       corner, and every saturation margin 31 mV or more.
     - The sizing code's gain, booster and saturation tables, and ota_ac at
       -R/2 to +R/2 and at R at all five corners and at the 1.08 V crossing.
     - Printed now. ota_ac runs on the schematic at every corner, and the
       crossing is open as ``release:study:crossings``.
   * - E3
     - The sample-and-hold OTA as the same cell at a sixth of the current put
       2.0 and 2.6 pF on its lines for no gain, and a buffer offset of 5 mV on
       the x2 folding-source line shifted the folding current by about 15 %,
       decaying only through the reference diode.
     - serious
     - The sample-and-hold OTA is sized at the x2 current density (a second
       cell, furl_ota_hold, with its own gain row), and the offset-free diode
       copies of E1 replace the followers.
     - The sizing code's size tables of both levels, and stage_wake with a
       fixed-seed Monte Carlo of the line levels.
     - Sized now. The cell is open as ``release:cell:furl_ota_hold``, and
       stage_wake as ``release:bench:stage_wake``.
   * - E4
     - The start-up chain was cut at its VDD end, so it discharged in
       power-down and took about 0.4 us to recharge before the injector
       conducted, and its sense node floated in power-down.
     - serious
     - The pd switch sits at the sense-node end, an NMOS clears the sense
       node in power-down, and the injector is two 0.15/2 um devices in
       series (3.1 nA at ff_hot while running, against 1 % of the loop
       current). The wake copies must start only once the sense node has
       fallen, which the bias schematic carries.
     - The start-up table of the sizing code, stage_wake at ss_cold and
       ss_hot with the loop current's 90 % time, and the power-down current
       with the sense node started at 0 and 1.2 V.
     - Printed now. The runs are open as ``release:bench:stage_wake``,
       ``release:bench:stage_power`` and ``release:fault:startup_removed``.
   * - e1
     - The three rppd resistors (88, 180 and 120 kOhm) set levels by their
       ratio.
     - minor
     - Draw them from one unit segment, interleaved, with dummy ends, and cut
       every branch that feeds them in power-down.
     - The bias layout of step 5 and the leakage sum.
     - Open with ``release:cell:furl_bias``.
   * - e2
     - Halving the folding source length lowers the model-risk gain.
     - minor
     - The sizing code prints the derated gain: 47.4 dB at ss_hot, a model
       risk that gates nothing.
     - The model-risk table of the sizing code.
     - Printed now.
   * - e3
     - Mirrors of about 1:100 from 0.15 uA diodes give roughly 8 % sigma on
       the folding and tail currents.
     - minor
     - Run the settling bench in the OTA Monte Carlo.
     - The 40-run fixed-seed Monte Carlo of the OTA.
     - Open as ``release:study:ota_monte_carlo``.
   * - e4
     - The start-up injector leaked 6.7 nA at ff_hot while running.
     - minor
     - Two injectors in series (E4).
     - The start-up table of the sizing code.
     - Printed now, 3.1 nA at ff_hot.
   * - e5
     - 0.49 LSB of noise at ff_hot leaves no room in the 0.5 LSB budget.
     - minor
     - Confirm it with the noise bench at ff_hot.
     - The noise sizing from .noise.
     - Printed now (0.475 LSB at ff_hot). The bench is open as
       ``release:study:noise_sizing``.


5. Review of the change after the schematics
============================================

The schematics of step 4 were probed at transistor level before this review.
The hold OTA missed its phase in the two-capacitor transfer, a flip-around
network settled in time, the bias took 0.4 to 1.7 us to wake, and the OTA cells
placed kit devices directly. The plan was changed to a flip-around
sample-and-hold, a wake-up redesign against a new bench, and an OTA composed of
primitives. One reviewer read the requirements and the changed plan, ran
operating points and AC runs on the step-4 netlists at the five corners and a
large-signal model of the hold, and brought the findings in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - Separate wake-up limits of 0.4 mV on the held value and on the residue
       pass a hold that is 0.35 mV low and a residue that is 0.35 mV low, but
       the x2 stage doubles the hold error, so the first residue is 1.05 mV
       off against the 0.8 mV band and wake_us reads 3 us.
     - serious
     - The two amplifiers are chained in ota_wake as in the stage, so the
       residue difference holds twice the hold error, and it is held to
       0.4 mV.
     - ota_wake at every corner (architecture, section 7.8).
     - Met on the schematic: the residue difference is at most 0.19 mV
       (ff_hot), held by the wake_residue row (FURL OTA and bias, section 5.9).
       Extracted with the layout of step 5.
   * - F2
     - On the schematics the folding sources carry 5 to 11 % less than the
       tail at four corners (x2 OTA at ff_hot: 20.9 against 23.5 uA).
       Raising them to the tail gives 62.5 uA at ff_hot before the
       comparators, and the current rises 42 % from tt to ff_hot, not 29 %.
     - serious
     - The folding current may fall below the tail where ota_settle at
       +/-0.9R still settles within its limit at every corner. The budget
       text gives the schematic figures (39.8 uA at tt, 56.4 uA at ff_hot).
     - ota_settle at every corner, the folding-to-tail ratio per corner, and
       stage_power for the current.
     - ota_settle meets its 330 ns at every corner (326.3 ns at ss_cold with
       the capacitor corner and the extracted array's summing-node load). The
       ratio per corner is not printed yet. Open as
       ``release:study:folding_ratio``, and the current as
       ``release:study:ota_current_ff_hot`` and ``release:bench:stage_power``.
   * - F3
     - In the second cycle the former x2 feedback capacitor joins the hold's
       load at +r1/2 on each side while the hold drives toward -r1/2. At
       r1 = 0.9 R the charge to be slewed grows from 0.108 to 0.153 pC per
       side, and a large-signal model settles in 417 to 444 ns at ss_cold
       against 380 ns.
     - serious
     - The hold phase is the longer one (520 ns against 440 ns), the hold
       limit on the schematic is 450 ns, and the bench runs the inversion
       cycle with the rotated x2 capacitors charged from the cycle before.
     - ota_hold_settle at every corner, in the first cycle and the inversion
       cycle at +/-0.95 R and +/-R, held by the hold_settling row.
     - Met on the schematic: 425.6 ns at ss_cold in the inversion cycle at R,
       293.7 ns at tt (FURL OTA and bias, section 5.8), after the hold OTA
       was raised to 18 line currents (2.91 uA), because with the corner's
       capacitors 16 line currents took 450.4 ns. Extracted with the layout
       of step 5, open as ``release:cell:furl_ota_hold``.
   * - F4
     - With its reset switch closed the x2 sink reset line carries both sink
       gates and the 1.27 pF level-shift capacitor on a 0.14 uA diode, a time
       constant of about 1 us. One reset phase then restores 35 to 40 % of a
       deviation, and each 1 mV left on the line gives about 6.6 mV of output
       common mode in the first amplify phase.
     - serious
     - The common-mode node of each OTA counts as a bias line in the wake-up
       design and in the sizing code's line table, and is shrunk or driven at
       matched current density during the wake one-shot.
     - ota_wake, which prints the common-mode node's settling.
     - The x2 common-mode node is within 2 mV 1036 to 1148 ns after pd
       release, driven by 29 copies of the sink replica during the one-shot
       (FURL OTA and bias, section 5.9). Its step in mismatch is open (G2).
   * - f1
     - Crossing only the output side of the hold capacitors in the inversion
       cycle closes each capacitor from an output to the wrong OTA input, a
       positive loop that latches to a rail.
     - minor
     - The inversion is made at sampling, as in figure 5.16, with each hold
       capacitor taking the opposite x2 output. No crossing switch touches a
       summing node.
     - The inversion runs of ota_hold_settle, held by the hold_static_error
       row, and stage_conversion.
     - The inversion cycle holds the negated x2 output within 0.042 % at
       every corner on the schematic. stage_conversion comes with step 7,
       open as ``release:bench:stage_conversion``.
   * - f2
     - A hold that is slow at the comparator strobe can flip a decision near
       R/4 and change the residue by R, while the held value at the end of
       the phase is still right.
     - minor
     - ota_wake also compares the held value at the strobe with the always-on
       run, within 1 mV.
     - ota_wake, and the strobe error of ota_hold_settle.
     - ota_hold_settle holds a value 2 mV above the threshold within 0.25 mV
       at the strobe at every corner, and ota_wake's strobe difference is at
       most 0.015 mV, held by the wake_strobe row.
   * - f3
     - The budget table still stated 41.5 uA at tt, 53.5 uA at ff_hot and a
       29 % rise.
     - minor
     - The text gives the schematic figures, and the sizing code prints the
       table from operating points that match the schematics.
     - ota_ac's supply current at every corner, and stage_power.
     - The schematic figures are in FURL OTA and bias, section 5.6 (40.47 uA
       at tt, 57.12 uA at ff_hot, with the hold OTA at 18 line currents and
       the wake drive of section 6). The sizing code's table still takes the
       folding sources at the tail current, and its mean at ff_hot with the
       wake charge (61.52 uA) misses the 60 uA. Open as
       ``release:study:ota_current_ff_hot``.

6. Review of the wake-up redesign
=================================

The first bias did not wake in time on the new ota_wake bench (FURL OTA and
bias, section 5.9.1). The redesign joins a wake loop to the bias loop during
the one-shot and gives each line copies at an unchanged current density. One
reviewer read the requirements and the plan with this change (before the bias
was drawn), ran leakage, mismatch and injection probes on the first bias, and
brought the findings in the table below. The fixes were made before the bias
was drawn, and the runs that cover them are named.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - G1
     - The source copies were turned off by their gates alone. A 2 um NMOS
       at Vgs = 0 leaks 15.3 nA/um at ff_hot, so the copies would add about
       1.8 uA of static current there and pull the pbf and pbc lines off
       their levels, and leak in power-down against the 100 nA row.
     - serious
     - A drain switch on every copy and on every branch of the wake loop,
       opened with the one-shot.
     - ota_ac's supply current at ff_hot, and ota_wake's always-on run.
     - Fixed: 57.12 uA at ff_hot against 57.32 uA before the redesign. A
       first drawing without the switches drew 63.9 uA. The power-down
       leakage of the new devices is not in the leakage sum yet.
   * - G2
     - When the copies leave, each line steps by the mismatch between copies
       and units. The sink replica unit has a sigma of 7.7 mV, and on the x2
       sink reset line the step decays over about 1 us, so a 3 sigma part
       could leave about 100 mV on the x2 output common mode. The two-copy
       bench could not see it.
     - serious
     - The bench runs one chain twice, woken and always on, on one mismatch
       sample, and prints each line's shift with wake held high.
     - ota_wake with 40 mismatch samples at tt, outside CI (FURL OTA and
       bias, section 5.9.3).
     - Measured: 38 of 40 samples within 0.4 mV (worst 0.78 mV), every
       strobe within 0.13 mV, copy shift of nbs_x2 12.9 mV sigma. Open as
       ``release:study:ota_wake_monte_carlo``.
   * - G3
     - A 400 ns one-shot ends 40 ns before the hold OTA's common-mode reset
       ends, so the step at its end is stored for the whole hold, and an
       analog one-shot 10 % long would end on that edge.
     - serious
     - The one-shot is 350 ns and ends 90 ns before that reset ends. The
       stage's sequencer times it from the clock.
     - ota_wake at every corner.
     - The strobe difference is at most 0.015 mV and the hold common-mode
       node is within 2 mV by 556 to 632 ns. The sequencer comes with the
       stage (step 7), so its timing and spread are open under
       ``release:cell:furl_stage``.
   * - G4
     - If the joins and the wake loop's pulls overlap at the end of the
       one-shot, the pulls drag the running loop toward its zero state. A
       probe that pulled the first loop to its rails for 2 ns left it
       189 ns from its level.
     - serious
     - The wake loop's pulls are weak (0.15 / 1 um), so an overlap draws
       little. No guaranteed gap is generated.
     - ota_wake, whose wake edge drives both from one inverter.
     - The loop's gates are within 2 mV 1 to 14 ns after the one-shot ends at
       every corner. No case with one edge delayed against the other is
       run.
   * - G5
     - The wake charge was under-counted: each sink replica copy draws two
       folding units, about 50 uA flow at ff_hot during the one-shot, and the
       active_current row never sees the charge.
     - serious
     - The sizing code counts the wake loop, every copy and two folding units
       for each replica copy, and ota_wake prints the current that wake adds.
     - The sizing code's mean current (FURL OTA and bias, section 3.9) and
       ota_wake's wake_current_ua.
     - The estimate gives 29.06 and 40.71 uA, the bench 27.96 and 40.02 uA at
       tt and ff_hot. The wake adds 1.56 uA over a conversion at ff_hot, so
       the mean with the comparators is about 59.2 uA. Open as
       ``release:study:ota_current_ff_hot``.
   * - g1
     - The diode copies' gates stay on the line after the one-shot and slow
       it.
     - minor
     - The wake-up estimate counts them after the one-shot.
     - The sizing code's wake table.
     - Done.
   * - g2
     - An rppd of 1/M of the length carries a contact resistance that does
       not scale, so the wake loop's density is off by about 0.8 %.
     - minor
     - The wake loop's rppd is eight copies of the loop's in parallel.
     - cells/furl_bias.spice.
     - Done.
   * - g3
     - The PMOS cascode copies' own rppd must drop what the shared rppd drops
       at every corner.
     - minor
     - ota_wake prints each line's level with wake held high against its
       level.
     - ota_wake's copy_shift figures.
     - pbc_x2 moves by 0.77 to 1.06 mV and pbc_hold by 0.29 to 1.86 mV over
       the corners.
   * - g4
     - The copies' overlap and switch charge kick the lines at the end of the
       one-shot, about 5 mV on pbc_x2 by estimate.
     - minor
     - The PMOS cascode copies are switched by their gates with a strong
       pull, and the sink replica copies' slices by their gates.
     - ota_wake's node times.
     - The kick is about 30 mV on pbc_x2 and 63 mV on pbc_hold at tt, and
       the lines are within 2 mV by 729 to 1317 ns. The estimate's charge
       model misses it, so it is open in signoff/pending as
       ``release:study:wake_estimate_cascode``.
   * - g5
     - The start-up fault was probed at three corners only.
     - minor
     - ``make startup-fault`` runs it at every corner.
     - FURL OTA and bias, section 5.9.2.
     - Caught at four corners. At ff_hot leakage starts the loop without the
       injector, a listed miss.
   * - g6
     - The wake-up estimate was to be compared at tt only.
     - minor
     - It is compared at tt, ss_cold and ff_hot.
     - tests/test_sizing.py at tt, and FURL OTA and bias, section 3.12.
     - The slowest line is within 8 % at the three corners.


7. Claims narrowed after the wake-up redesign
=============================================

Probes outside CI found three statements of the datasheet broader than the
circuits. The documents now state the narrower claims.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - H1
     - A sleep entered from a running stage fails the wake-up at ss_cold;
       bias and OTAs draw 55 nA in pd at ff; ota_mc holds the common mode at
       vcm.
     - serious
     - Claims narrowed.
     - FURL OTA and bias, section 6.
     - Open.
