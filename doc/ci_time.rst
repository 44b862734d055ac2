CI time
=======

CI must end within 60 minutes on a machine with two cores. You time it on a fresh clone beside the project,
with an empty HOME, once with every core of the machine and once held to two cores:

.. code-block:: sh

   rm -rf ../ci-clone && git clone -q . ../ci-clone && cd ../ci-clone
   time HOME=$(mktemp -d) CI=true bash .ci/run
   time HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

Time it again whenever a bench or a sample count is added. The figures below were measured at commit e11ac08,
which added the comparator's trim, the ``comparator_trim`` bench with its 70 samples and ten background-loop
runs in ``signoff run``, and the 30 samples of ``make trim``. The two runs shared one 8-core machine: the
two-core run was held to cores 0 and 1 and the other to cores 2 to 7, with nothing else running. ``taskset``
holds every process of the run to its cores, but the machine's memory and disk are shared, so a real two-core
machine can be slower.

.. list-table::
   :header-rows: 1

   * - Step
     - 6 cores (s)
     - 2 cores (s)
   * - ``make``: gm/ID sweeps, the comparator with its trim and the simulation of its levels, the comparator
       bench at five corners, schematics, unit cell, array and its two layout checks
     - 283
     - 591
   * - ``make test``: extraction, 40 Monte Carlo runs of the extracted array, 30 trimmed comparator samples,
       323 unit tests
     - 730
     - 1037
   * - ``signoff run signoff/adc_core.toml``, five planted faults included
     - 553
     - 1649
   * - ``signoff run signoff/osc.toml``
     - 1
     - 1
   * - whole CI
     - 1568
     - 3279

The two-core run used about 96 core-minutes, against the plan's budget of 100, and ended 5.4 minutes inside the
hour. The ``comparator_trim`` bench takes about 42 comparisons a sample, each a transient of a few nanoseconds
from rest on the cell with its ladder, and its 80 runs make up most of ``signoff run``. The ladder's 37
behavioural resistors take about half of every transient's time. The next commit runs the four edited
``comparator`` benches of the unit tests at once and keeps the tighter truncation error of the trim bench to the
fast corners, which lowers the figures above.
