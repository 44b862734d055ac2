CI time
=======

CI must end within 60 minutes on a machine with two cores. You time it on a fresh clone beside the project,
with an empty HOME, once with every core of the machine and once held to two cores:

.. code-block:: sh

   rm -rf ../ci-clone && git clone -q . ../ci-clone && cd ../ci-clone
   time HOME=$(mktemp -d) CI=true bash .ci/run
   time HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

Time it again whenever a bench or a sample count is added. The figures below were measured at commit dbe167f,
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
     - 254
     - 616
   * - ``make test``: extraction, 40 Monte Carlo runs of the extracted array, 30 trimmed comparator samples,
       319 unit tests
     - 579
     - 935
   * - ``signoff run signoff/adc_core.toml``, five planted faults included
     - 582
     - 1561
   * - ``signoff run signoff/osc.toml``
     - 1
     - 2
   * - whole CI
     - 1417
     - 3115

The two-core run used about 93 core-minutes, against the plan's budget of 100, and ended 8 minutes inside the
hour. At the commit before, e11ac08, which ran the four edited ``comparator`` benches of the unit tests one
after another and the trim bench with the tighter truncation error at every corner, the two-core run took
3279 s. The ``comparator_trim`` bench takes about 42 comparisons a sample, each a transient of a few
nanoseconds from rest on the cell with its ladder, and its 80 runs make up most of ``signoff run``. The ladder's
37 behavioural resistors take about half of every transient's time. The comparator's layout will make these
benches run on extracted netlists, so the next issue must time CI again and will have little room.
