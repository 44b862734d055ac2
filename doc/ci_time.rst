CI time
=======

CI must end within 60 minutes on a machine with two cores. You time it on a fresh clone beside the project,
with an empty HOME, once with every core of the machine and once held to two cores:

.. code-block:: sh

   rm -rf ../ci-clone && git clone -q . ../ci-clone && cd ../ci-clone
   time HOME=$(mktemp -d) CI=true bash .ci/run
   time HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

Time it again whenever a bench or a sample count is added. The figures below were measured at commit d8ae2fa,
which added the memory case to the ``comparator`` bench at every corner, the trim bench's step-back search and
its measurement of the toggle code, the kit-library runs of the ladder, and tests of the sizer's choice of
coarse step, of the planted memory and of a history of the wrong sign. The run was held to cores 0 and 1 of an
8-core machine with nothing else running on the machine, and it was green.

.. list-table::
   :header-rows: 1

   * - Step
     - 2 cores (s)
   * - ``make``: gm/ID sweeps, the comparator with its trim, the width correction and the levels at every
       corner, the ladder on the kit's library, the comparator bench at five corners without its memory case,
       schematics, unit cell, array and its two layout checks
     - 282
   * - ``make test``: extraction, 40 Monte Carlo runs of the extracted array (142 s), 30 trimmed comparator
       samples (253 s), 367 unit tests (696 s)
     - 1097
   * - ``signoff run signoff/adc_core.toml``, five planted faults included
     - 1422
   * - ``signoff run signoff/osc.toml``
     - 1
   * - whole CI
     - 2802

The run used about 83 core-minutes of processor time, against the plan's budget of 100, and ended 13 minutes
inside the hour. The same commit's parent, 0deaa97, was green in 1130 s on all eight cores while one more
sizing run shared the machine. The step that grew most is ``signoff run``: the memory case takes about three
minutes a corner on one core, 36 transients of nine clock periods, and the trim bench's 70 samples each bisect
one more trip point, at the code where the coarse search toggled. Against the two-core run at 1af2a78 (1916 s)
``make`` took 29 s more, ``make test`` 309 s more and ``signoff run`` 548 s more. The figure of 3115 s at
dbe167f came from a run beside a second CI run, which slowed both; a two-core run of a78be27 with only light
work on the other cores took 1395 s. The comparator's layout will make the comparator benches run on extracted
netlists, so that issue must time CI again.
