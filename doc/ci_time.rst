CI time
=======

CI must end within 60 minutes on a machine with two cores. You time it on a fresh clone beside the project,
with an empty HOME, held to two cores with nothing else running on the machine:

.. code-block:: sh

   rm -rf ../ci-clone && git clone -q . ../ci-clone && cd ../ci-clone
   time HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

Time it again whenever a bench, a cell or a sample count is added. ``.ci/run`` prints, at each step, the time so
far and the processor time of the steps that have finished, so every line of the ledger below is counted in
core-minutes from the same run.

Every Monte Carlo runs once, inside ``signoff run``. ``make test`` runs only the unit tests, each on the smallest
input that shows its behaviour, and a bench that sign-off runs on the extracted netlist is simulated there at most
once, at one corner. ``make compare`` then reads the samples that sign-off has just measured. The sizer runs its
simulations side by side, one ngspice process a core.

Steps
-----

The figures below were measured at commit 67bf0ca, again at 2d41c1a, which adds one reader of printed
figures that two scripts share, tests, documents and a scratch deck, and at eb8b586, which adds the switches'
sizing and sheets, their unit tests and the ``sampling`` bench at five corners, and at f8764d5, whose
``sampling`` bench takes a largest step of 1 ns. Each run was held to cores 0 and 1 of an
8-core machine with nothing else running, and both were green. The column of e564624 is the record before the
Monte Carlos moved into sign-off. The same benches took about a third longer in the first run than in the
second (the comparator bench 264 s a corner against 175 s), so the machine's own speed varies that much, and the
ledger below takes the slower run.

.. list-table::
   :header-rows: 1

   * - Step
     - e564624, wall (s)
     - 67bf0ca, wall (s), core-minutes
     - 2d41c1a, wall (s), core-minutes
     - eb8b586, wall (s), core-minutes
     - f8764d5, wall (s), core-minutes
   * - ``make``: sizing, schematics, both layouts and the array's checks
     - 313
     - 232, 6.6
     - 166, 4.8
     - 173, 4.9
     - 240, 6.6
   * - ``make test``: unit tests in two processes (418 at 67bf0ca, 422 at 2d41c1a, 482 at eb8b586), one
       expected failure
     - 1042
     - 96, 2.8
     - 54, 1.6
     - 71, 2.0
     - 71, 2.0
   * - ``signoff run signoff/adc_core.toml``, its planted faults included (six, and seven at eb8b586)
     - 2471
     - 1886, 62.1
     - 1464, 48.0
     - 1941, 62.1
     - 2734, 87.3
   * - ``make compare``: the comparisons with sign-off's samples and the comparator's figures
     - 2
     - 1, 0.02
     - 1, 0.02
     - 1, 0.02
     - 2, 0.02
   * - ``signoff run signoff/osc.toml``
     -
     - 1, 0
     - 1, 0
     - 1, 0
     - 0, 0.01
   * - whole CI
     - 3828
     - 2215, 71.5
     - 1686, 54.4
     - 2187, 68.9
     - 3047, 95.9

In the sign-off runs, DRC took 24 s and 11 s, LVS 8 s and 3 s, extraction 8 s and 3 s, and the six faults 35 s
and 39 s. The rows took 1851 s and 1425 s, in which each bench's runs, one core each, added up to these
processor times:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - 67bf0ca, core-minutes
     - 2d41c1a, core-minutes
   * - ``comparator``, memory case included
     - 5 corners, 264 s and 175 s each
     - 22.0
     - 14.6
   * - ``comparator_trim``, background loop at both extremes
     - 10 samples at tt, 87 s and 60 s each
     - 14.4
     - 10.0
   * - ``comparator_trim``
     - 20 more samples at tt and 10 at each extreme corner, 23 s and 22 s each
     - 23.4
     - 21.7
   * - ``cdac``
     - 5 corners and 40 samples
     - 1.1
     - 0.7

The unit tests' slowest modules, each run alone and held to the same two cores:

.. list-table::
   :header-rows: 1

   * - Module
     - Processor (s)
     - Wall (s)
     - What takes the time
   * - ``test_reference``
     - 39.3
     - 35.3
     - the comparator bench on the 1.2 V cell at tt, the one run of that bench on a real cell
   * - ``test_comparator``
     - 25.7
     - 19.2
     - eight runs of the comparator bench on the behavioural stand-in, two with the memory case
   * - ``test_gmid``
     - 8.2
     - 8.1
     - a short sweep of each device
   * - ``test_trim``
     - 7.0
     - 6.9
     - the one trim bench run on a real cell, at tt
   * - ``test_linearity``
     - 4.3
     - 4.0
     - the one ``cdac`` bench run, on a small array
   * - ``test_cdac``
     - 3.6
     - 5.2
     - xschem netlists of the array
   * - ``test_prediction``
     - 2.0
     - 1.3
     - the comparison script on a small copy of a sign-off run
   * - ``test_spec``
     - 1.4
     - 1.4
     - the sizer stopped at its first steps
   * - ``test_signoff_samples``
     - 1.5
     - 1.1
     - the readers of sign-off's samples
   * - ``test_layout_faults``
     - 1.4
     - 1.3
     - the planted layout faults on copies

At eb8b586 the sign-off run took 14 s of DRC, 5 s of LVS, 5 s of extraction, 38 s for the seven faults and
1902 s for the rows. The ``sampling`` bench's five runs took 159 s (tt), 150 s (ss_cold), 143 s (ss_hot), 189 s
(ff_cold) and 138 s (ff_hot) of one core each, 13.0 core-minutes, and the other benches ran as before. At
f8764d5, with the 1 ns step, they took 300 s, 379 s, 322 s, 395 s and 327 s, 28.7 core-minutes, and the run's
``make`` took 240 s against 173 s, so the machine ran about a third slower than at eb8b586.

The modules took 99 s of processor time one at a time, at 67bf0ca. In CI's two processes they took 165 s and
93 s, because each process shares the two cores with the other and with its own runs side by side.

``inuvar size specs/sar10.yaml`` alone took 265 s held to one core and 146 s held to two, both green and with the
same results.

Ledger
------

Each line of the plan's budget for the first release, against today's measured figure and against the figure
that the first release will need, with the benches not built yet priced below. Every figure is in core-minutes.

.. list-table::
   :header-rows: 1

   * - Line
     - Plan
     - 67bf0ca
     - eb8b586
     - f8764d5
     - First release
   * - build
     - 8
     - 6.6
     - 4.9
     - 6.6
     - 6.6
   * - unit tests
     - 4
     - 2.8
     - 2.0
     - 2.0
     - 2.8
   * - sign-off of adc_core: DRC, LVS, extraction, faults and the ``cdac`` bench
     - 10
     - 2.3
     - 1.7
     - 1.8
     - 2.3, and the core's own DRC, LVS and extraction, not priced
   * - sign-off of adc_core: the comparator's and the trim's benches
     - 35
     - 59.8
     - 47.4
     - 56.8
     - 59.8 on today's comparator
   * - sign-off of adc_core: the core's ``sampling``, ``adc`` and ``power`` benches
     - 25
     -
     - 13.0, the ``sampling`` bench alone, uncapped
     - 28.7, the ``sampling`` bench alone
     - 66.7
   * - ``osc``
     - 8
     -
     -
     -
     - 1.4, or 15 with a largest step of 50 ps
   * - comparisons after sign-off
     - 2
     - 0.02
     - 0.02
     - 0.02
     - 0.02
   * - whole CI
     - 92
     - 71.5
     - 68.9
     - 95.9
     - 140

The columns of eb8b586 and f8764d5 split each sign-off run's core-minutes (62.1 and 87.3) into the ``sampling``
bench's measured figure, the wall time of DRC, LVS, extraction and faults (62 s and 67 s) with the ``cdac``
bench's 0.7 of 2d41c1a, and the rest, which is the comparator's and the trim's benches.

Today's CI fits the hour, at 95.9 core-minutes and 3047 s at f8764d5, on a machine that ran about a third slower
than at eb8b586 (68.9 core-minutes and 2187 s, with the ``sampling`` bench uncapped). The first release does not
fit the plan's 92 core-minutes. Two lines are over:

* the comparator's and the trim's benches, by 24.8 core-minutes, because the extracted comparator carries
  1.68 pF of wiring and one device a finger (design review, wiring of the comparator);
* the core's benches, by 41.7 core-minutes. The ``power`` bench, whose four conversions a corner need the 50 ps
  largest step, is priced at 31 core-minutes alone, more than the 25 of the three benches. The ``sampling``
  bench, priced at 2.3 with ideal switches, takes 28.7 on the switches' 1,114 transistors with its 1 ns step:
  about 40 ms a time point (379 s over 9,407 points at ss_cold), where the array and its sources took 0.25 ms. By
  the rule below, the same transistors multiply the cost of a time point of the ``adc`` and ``power`` benches by
  about 5.8.

At the rate of two cores, 140 core-minutes would be about 70 minutes of CI, over the hour.
``plan:ci:core_minutes`` in ``signoff/pending`` keeps the gap in view. The compact comparator is the planned fix
of the first line. It must take its two benches to the plan's 35 core-minutes and cut the cost of a clock period
of the ``power`` bench, which is spent almost wholly in the comparator. The core's benches need the switches'
cost a time point cut as well, for example by running the groups of a bit as one cell where their plates move
together.

Benches not built yet
---------------------

The benches of the core are priced from ``tests/cases/decks/one_conversion.spice``, a scratch deck that runs one
conversion of eleven clock periods at tt on the extracted comparator and the extracted array, with ideal
switches. Each bottom-plate bit of each side is driven through 300 ohm from a source that follows a fixed code
sequence (an input in code 700, then 512 and the ten trials), and the top plates are held on VCM through 300 ohm
until the start edge. You run it from the project's root after ``signoff extract signoff/adc_core.toml cdac
comparator``:

.. code-block:: sh

   taskset -c 7 ngspice -b -D max_step=50p tests/cases/decks/one_conversion.spice

A second deck of the same kind, ``tests/cases/decks/compressed_cycle.spice``, runs one compressed cycle of the
``adc`` bench: the 114 ns tracking window on a tone, and the MSB trial, with the comparator held in reset. Every run was held to one core, and the
figures below are the processor time of ngspice's analysis, over two or three runs, with ngspice 45.

.. list-table::
   :header-rows: 1

   * - Run
     - Largest step
     - Points
     - Analysis (s)
   * - one conversion
     - 50 ps
     - 17,206
     - 72 to 82
   * - one conversion
     - 10 ps
     - 85,126
     - 265 to 308
   * - one conversion
     - none
     - 929
     - 5.0 to 6.4
   * - one compressed cycle
     - 50 ps
     - 3,105
     - 8.7 to 11.3
   * - one compressed cycle
     - none
     - 85
     - 0.4 to 0.6

Each ngspice start adds 4 s to 9 s of reading the kit's models. Of a time point's 4.3 ms, the comparator's 216
transistors take 4.1 ms and the array with its sources 0.25 ms. The first figure of 591 s for an uncapped
conversion came from a deck whose time step was 10 ps, which ngspice also takes as the largest step when none is
given, because it uses the smaller of the time step and a fiftieth of the span. An uncapped deck must therefore
give the stop time as its largest step. Without the cap the held value of the compressed cycle moved by
0.005 LSB (5.677 LSB at 50 ps and 5.682 LSB uncapped), inside the 0.01 LSB that the ``adc`` bench must show at tt
before it drops the cap. That holds with ideal switches only.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Core-minutes
   * - ``power``
     - four whole conversions of 1 µs at 12.95 MHz, with the 50 ps cap that the decisions need, at five corners
     - 31 (29 to 33)
   * - ``adc``
     - at each of five corners, one full conversion cycle, 128 compressed cycles and the last sample held for
       875 ns, uncapped
     - 7 (6 to 8), or 120 with the cap
   * - ``osc``
     - no circuit yet; about 40 transistors, 10 µs a corner (start-up, 16 codes of six periods, a restart) at
       five corners
     - 15 with the cap, 1.4 without

Every price of the core's benches is a lower bound, because the switches are ideal. The switch cells, drivers
and bootstraps add transistors, and N of them multiply the cost of a time point by about 1 + N/230. The recharge time that each compressed cycle holds for the bootstraps is not counted either, because no
bootstrap exists yet. Held uncapped it costs next to nothing, and with the cap each 100 ns of it costs about
69 core-minutes over the record, so the record must run uncapped. The ``osc`` figure is an estimate without a
circuit. The one-time comparison at tt of the ``adc`` record with and without the cap costs about 24
core-minutes and runs outside CI.
