===========
CI run time
===========

1. Two-core run
===============

CI must end within 60 minutes on a 2-core machine. The whole CI script was run
once on a clean clone of main, pinned to two cores and with an empty HOME, by
the command below.

.. code-block:: sh

   git clone <project> furl && cd furl
   HOME=<empty folder> taskset -c 0,1 bash .ci/run

The times of that run are listed in the table below, as printed by the script
and by signoff.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - make test (120 tests)
     - 15 s
   * - DRC of both cells
     - 11 s
   * - Extraction, LVS and switch_ron at five corners
     - 9 s
   * - Whole script
     - 35 s

The run ended in SIGNOFF OPEN, with only the locked binding rows open. The
stage is not built yet, so this time says nothing about the 35-minute budget of
one sign-off run with the extracted stage. That run is timed when the stage is
first extracted.
