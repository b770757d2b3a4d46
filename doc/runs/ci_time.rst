===========
CI run time
===========

1. Two-core run
===============

CI must end within 60 minutes on a 2-core machine. The whole CI script was run
on a clean clone of main, pinned to two cores and with an empty HOME, by the
command below.

.. code-block:: sh

   git clone <project> furl && cd furl
   HOME=<empty folder> taskset -c 0,1 bash .ci/run

The times of the run on the commit that added the flip-around hold bench and
the ten-capacitor array are listed in the table below, as printed by the script
and by signoff. That clone lay outside the project's parent folder, so the lock
check reported that it had nothing to compare. ``signoff run
signoff/furl.toml --only lock`` in the working tree passed 3 of 3.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - make test (631 tests and one listed miss), with the sizing printout,
       the plain OTA deck and the regenerated gm/ID and leakage tables
     - 165 s
   * - DRC of six cells
     - 27 s
   * - Extraction and LVS of six cells
     - 22 s
   * - Benches (switch_ron, mirror, ota_ac, ota_settle and ota_hold_settle at
       five corners, pair_offset and cap_ratio over 40 mismatch samples each)
     - 345 s
   * - Four planted faults, each drawn and checked in a copy
     - 46 s
   * - Whole script, with netlists, layouts, the structure check, make ratio
       and make compare
     - 577 s

The run on the commit that added the OTA and bias schematics took 588 s in all,
with 231 s of tests and 247 s of benches. The hold bench makes seven runs at
each corner, about 70 s of one core for the seven.

The run on the commit that added the OTA sizing code took 267 s in all. Its
benches took 28 s against 247 s here, where ota_ac and ota_settle run at five
corners, and its tests 161 s against 231 s here.

The run on the commit that added the capacitor array took 220 s in all, and the
one on the commit that added the differential pair 213 s.

The run ended in SIGNOFF OPEN, with only the locked binding rows open, and
exited with 0. The stage is not built yet, so this time says nothing about the
35-minute budget of one sign-off run with the extracted stage. That run is timed when the stage is
first extracted.

2. Concurrent KLayout runs
==========================

The first CI run of that work failed in the faults check, because both fault
copies drew their layouts at the same moment. The kit's PCell loader writes
preprocessed modules under fixed names into the temp folder and deletes them
after loading, so one KLayout run read or lost the other's file and the SG13_dev
library did not load. Sixteen builds of furl_guard_ring started at once, twice,
failed 5 times in 32 with the shared temp folder and never with one folder for
each run. The Makefile and the tests therefore give every KLayout build a temp
folder of its own.
