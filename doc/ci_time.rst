CI time
=======

CI must end within 60 minutes on a machine with two cores. You time it on a fresh clone beside the project,
with an empty HOME, once with every core of the machine and once held to two cores:

.. code-block:: sh

   rm -rf ../ci-clone && git clone -q . ../ci-clone && cd ../ci-clone
   time HOME=$(mktemp -d) CI=true bash .ci/run
   time HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

Time it again whenever a bench or a sample count is added. The figures below were measured at commit 1af2a78,
which added to the unit tests the comparator's sizing at a VREF of 1.2 V, with its trim's levels at five corners,
the core's sizing at 8 bits, with one trim candidate's levels at tt, and one more run of the ``comparator`` bench. The run was held to cores 0 and 1 of an 8-core
machine with nothing else running, and it was green.

.. list-table::
   :header-rows: 1

   * - Step
     - 2 cores (s)
   * - ``make``: gm/ID sweeps, the comparator with its trim and the simulation of its levels, the comparator
       bench at five corners, schematics, unit cell, array and its two layout checks
     - 253
   * - ``make test``: extraction, 40 Monte Carlo runs of the extracted array, 30 trimmed comparator samples,
       340 unit tests (446 s of it)
     - 788
   * - ``signoff run signoff/adc_core.toml``, five planted faults included
     - 874
   * - ``signoff run signoff/osc.toml``
     - 1
   * - whole CI
     - 1916

The run used about 57 core-minutes of processor time, against the plan's budget of 100, and ended 28 minutes inside the hour.
The figures of the commit before, dbe167f, came from a two-core run that shared the machine with a second run on
the other six cores, which took 3115 s, so the two are not comparable. The ``comparator_trim`` bench takes about
42 comparisons a sample, each a transient of a few nanoseconds from rest on the cell with its ladder, and its 80
runs make up most of ``signoff run``. The ladder's 37 behavioural resistors take about half of every transient's
time. The comparator's layout will make these benches run on extracted netlists, so the next issue must time CI
again.
