CI time
=======

CI must end within 60 minutes on a machine with two cores. You time it on a fresh clone beside the project,
with an empty HOME, once with every core of the machine and once held to two cores:

.. code-block:: sh

   rm -rf ../ci-clone && git clone -q . ../ci-clone && cd ../ci-clone
   time HOME=$(mktemp -d) CI=true bash .ci/run
   time HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

Time it again whenever a bench or a sample count is added. The figures below were measured at commit e564624,
which puts the comparator's layout under sign-off, so that its two benches run on the extracted netlist at every
corner and sample, adds the half-width fault, and runs the unit tests in two processes, and at its parent
577c008, which ran them in one. Each run was held to cores 0 and 1 of an 8-core machine with nothing else
running on the machine, and both were green.

.. list-table::
   :header-rows: 1

   * - Step
     - 577c008, 2 cores (s)
     - e564624, 2 cores (s)
   * - ``make``: gm/ID sweeps, the comparator with its trim and its bench at five corners, schematics, both
       layouts and the array's checks
     - 301
     - 313
   * - ``make test``: extraction, 40 Monte Carlo runs of the extracted array, 30 trimmed comparator samples,
       389 unit tests
     - 1142
     - 1042
   * - ``signoff run signoff/adc_core.toml``, six planted faults included
     - 2193
     - 2471
   * - ``signoff run signoff/osc.toml`` and the comparator's extracted figures
     - 1
     - 2
   * - whole CI
     - 3637
     - 3828

CI is over the hour on two cores. The runs used 109 and 121 core-minutes of processor time, against the plan's
budget of 100. Both played the same benches with the same figures, and sign-off's rows took 2140 s in the first
and 2416 s in the second, so the machine ran about 13 % slower during the second. Its unit tests in two
processes still took ``make test`` 100 s less.

The step that grew is ``signoff run``, by 771 s against the two-core run at d8ae2fa (1422 s). On the extracted
cell the ``comparator`` bench takes about 315 s of processor time a corner, 83 s of it in its seven timed
periods and most of the rest in the memory case, and the trim bench's samples take about two to three times as
long as on the schematic. The extracted netlist holds 216 devices, one for each finger, and 1,272 wiring
capacitors, and its slower latch takes more time steps a decision. Two savings were tried on single runs and
dropped. Stopping each transient of the memory case once VALID had risen after its last clock edge left the
figures as they were and took 314.5 s at tt against 315.7 s. The KLU solver took one trim sample 34.8 s
against 32.7 s, and moved one trip point by 0.01 LSB. The compact comparator that the core's assembly needs
(design review, wiring of the comparator) holds fewer devices and less wiring, and is the planned fix; until
then ``plan:ci:two_core_hour`` in ``signoff/pending`` keeps the miss in view.
