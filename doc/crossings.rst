=========
Crossings
=========

Each block's shortest bench is run once, outside CI, at the crossings of the
specification's ranges: slow and cold, fast and hot at 1.08 V, and passives
against transistors. The runs below used ``signoff sim signoff/furl.toml BENCH
--corner CORNER --at vdd=VDD`` on the extracted netlists.

1. CMOS switch
==============

The switch_ron bench was run at the crossings listed in the table below. Slow
and cold at 1.08 V is not a crossing of the specification, which holds at
1.2 V, and was run to see how much supply margin the mid level has.

.. list-table::
   :header-rows: 1

   * - Case
     - 0.4 V
     - 0.6 V
     - 0.8 V
     - Project limit
   * - ss, -40 C, 1.2 V (ss_cold of the sign-off run)
     - 534 Ohm
     - 3811 Ohm
     - 714 Ohm
     - met
   * - ff, 85 C, 1.08 V
     - 482 Ohm
     - 655 Ohm
     - 365 Ohm
     - met
   * - ss, -40 C, 1.08 V
     - 1343 Ohm
     - 6817 Ohm
     - 655 Ohm
     - missed at 0.6 V

The switch contains no resistor or capacitor device, so the passive crossing
does not apply to it. At 1.08 V and ss, -40 C, the mid level misses the
project's stretch limit of 5 kOhm. That case lies outside the specification's
supply, so the switch is not mended for it. A switch that must pass vcm at a
low supply needs a boosted gate or wider pass devices, and is sized in the
stage where its load is known.

2. Substrate guard ring
=======================

The guard ring test case has no bench, so no crossing was run.
