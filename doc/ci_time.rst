CI time
=======

CI must end within 60 minutes on a machine with two cores. You time it on a fresh clone beside the project,
with an empty HOME, once with every core of the machine and once held to two cores:

.. code-block:: sh

   rm -rf ../ci-clone && git clone -q . ../ci-clone && cd ../ci-clone
   time HOME=$(mktemp -d) CI=true bash .ci/run
   time HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

Time it again whenever a bench or a sample count is added. The two-core figures below were measured at commit
0e7a9ed, which added the comparator's sizing, its bench and its tests, and the 8-core ones at the next commit,
which changed only documents. Both ran on an 8-core machine with nothing else running.
``taskset`` holds every process of the run to two cores, but the machine's memory and disk are still its own,
so a real two-core machine can be slower.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - ``make``: sizing with the gm/ID sweeps and the comparator bench at five corners, schematics, unit cell,
       array and its two layout checks
     - 55
     - 115
   * - ``make test``: extraction, 40 Monte Carlo runs of the extracted array, 255 unit tests
     - 275
     - 365
   * - ``signoff run signoff/adc_core.toml``, five planted faults included
     - 103
     - 170
   * - ``signoff run signoff/osc.toml``
     - 1
     - 1
   * - whole CI
     - 435
     - 651

On two cores the Monte Carlo of the array takes 142 s of ``make test`` and the unit tests 216 s. The plan's
budget counts at most 100 core-minutes. The run held to two cores used about 17 core-minutes, so the blocks
still to come have room.
