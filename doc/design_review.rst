Design review
=============

This table holds every failing case found in the plan or the design, with its severity, the fix or the reason
for none, and the test or run that covers it. A case whose covering part is not built yet names its row in
``signoff/pending``. Cases 1 to 10 and the smaller corrections came from the first review of the plan, which
worked each case with the kit's model cards and short calculations. Cases 11 to 15 came from a second reading of
the plan, 16 to 20 from a third review that centred on the changes the second one caused, and 21 to 25 from a
later review of the trim, the background loop and the core. The first case after them was found in the array's
layout. The others came from the comparator's design and from a review of it that worked each case from the
plan, the limits and the design description with short ngspice runs, and the case of the coarse step from a
comparison of the sizer's choice with the specification's description. The seven after them came from trying the
tool on a specification with VREF held at 1.2 V and on one of 8 bits, and the last five from the comparator's
layout and the runs of its extraction. Cases 26, 27, 28 and 36 keep the numbers of the plan's later reviews: the
noise allowance and the trim's coarse step, found by specifications tried as a new user would, the CI budget and
the core's benches. The five rows after case 36 came from the design of the switches and the runs of their
sampling bench. No requirement or limit was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 36 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The input and top-plate switches are off at mid-scale at ss_cold. At 1.62 V and −40 °C an nfet_01v8
       with its body at VSS has a threshold of 0.91 V and the pfet_01v8 one of 0.99 V, so a transmission gate
       at 0.81 V of input conducts about 0.26 µA at 10 mV and the array does not settle.
     - high
     - One bootstrap circuit a side holds the gates of that side's input NMOS switches at VIN plus nearly VDD,
       and the top-plate switch gets its own boosted gate at VCM plus nearly VDD. The switches are sized at
       ss_cold with the high cap corner.
     - The ``sampling`` bench at every corner, on the switches' schematic netlists and the extracted array
       (rows ``input_settling``, ``dac_settling`` and ``hold_error``). Not built yet: the switches' layouts
       (``plan:cell:switches``) and the ``adc`` bench (``adc_core:spec:sndr``).
   * - 2
     - The centroid rule cannot be met by single-unit bits. The centre of the 32 × 32 grid is a corner shared
       by four cells, so bit 0 and C00 lie at least 0.71 pitch from it, against 0.25 pitch, and the layout
       check would fail every correct array.
     - high
     - The 0.25 pitch rule applies to bits of two or more units. Bit 0 and C00 take diagonally opposite
       central cells, with a joint centroid at the centre, and bit 1 takes the other diagonal.
     - ``layout/check_array.py`` in ``make layout`` and its tests: a correct array passes, and bit 0 moved one
       cell out of the central four fails.
   * - 3
     - The fine trim cannot reach across one coarse step. A fine counter started at mid-code reaches 3.5 LSB on
       one side, while the coarse step grows from 4 LSB at tt to about 5.9 LSB at ss_hot, so 20 % to 29 % of
       samples keep more than 0.5 LSB.
     - high
     - The coarse search ends with the offset on a known side, and the fine counter counts up from zero the
       other way, which gives 7.5 LSB of reach. The sizer holds every coarse step below 7 LSB at every corner,
       with the auxiliary devices' mismatch.
     - Rows ``residual_offset`` and ``residual_offset_extremes`` and a sizer test of step against reach. Not
       built yet: ``adc_core:spec:residual_offset``, ``adc_core:spec:residual_offset_extremes``,
       ``plan:module:comparator``.
   * - 4
     - A residual equal to the fine step sits on the limit. Stopping on the first code past the toggle leaves
       up to 0.5 LSB, and with 0.15 LSB of comparator noise 12 % of samples end above it.
     - high
     - Of the last two fine codes the one with the smaller offset is kept. On silicon each decision is the
       majority of 15 comparisons and the final choice takes the code whose share of ones over 64 comparisons
       is nearer 50 %, which bounds the residual near 0.28 LSB.
     - The same rows and a unit test of the behavioural trim with noise and step spread. Not built yet:
       ``plan:module:calibration``, ``adc_core:spec:residual_offset``.
   * - 5
     - The SNDR row cannot see the sampling switch. A bench that quantizes ideal samples misses the tracking
       distortion of a switch whose time constant falls eightfold from mid-scale to the rails. With 10 ns of
       time constant the tone gives −58 dBc of HD3 and 53 dB of SNDR while the row would print 59.7 dB.
     - high
     - The samples come from a transistor-level run of the extracted core, which drives a −0.5 dBFS tone near
       0.48·fs through the bootstrapped switches and the array in a coherent record of at least 128 samples.
     - Rows ``sndr`` and ``sfdr``. Not built yet: ``plan:bench:adc``, ``adc_core:spec:sndr``.
   * - 6
     - The oscillator's trim cannot give both range and step, and 12 MHz leaves no rate margin. The period
       spans about 2.8 times across the corners, so a linear 4-bit trim has a first step of 12 %, and a clock
       6 % slow at 12 MHz gives 0.94 MS/s.
     - high
     - The 4-bit code selects from 16 settings spaced by a constant ratio of about 1.074, and the target
       becomes 12.5 MHz, with a row that holds the trimmed clock at or above 12 MHz at every corner.
     - Rows ``trim_capture``, ``trimmed_rate`` and ``frequency_trimmed``. Not built yet:
       ``plan:module:oscillator``, ``plan:bench:osc``, ``osc:spec:trimmed_rate``.
   * - 7
     - The CI budget does not fit two cores. The rows ask for about 150 ngspice runs on extracted netlists, a
       trim run is about 35 transients, and Magic's resistance extraction takes 2 to 3 minutes for every 256
       MIM units.
     - high
     - Every extraction uses parasitics "c", the DAC weights come from one operating point a sample, and the
       budget is counted in core-minutes, at most 100. CI is timed on two cores whenever a bench or a sample
       count is added.
     - The CI time in the document on CI time, for the parts built so far.
   * - 8
     - The ideal-quantizer reference is 0.5 dB off. A 10-bit quantizer on a −0.5 dBFS tone gives 61.46 dB,
       so a correct loop would fail a check at 61.96 dB ± 0.2 dB and a loop that dropped the amplitude would
       pass it.
     - medium
     - The reference is 61.46 dB ± 0.2 dB.
     - The behavioural loop's test against the ideal quantizer. Not built yet: ``plan:module:sar_loop``.
   * - 9
     - The self-calibration cannot resolve the error that it measures. The MSB's error against the smaller
       capacitors is 0.07 unit (1 sigma), 0.12 mV on the top plate, against a 1.76 mV nulling step and 0.53 mV
       of comparator noise, so one comparison gets the sign right about 59 % of the time.
     - medium
     - Each comparison is repeated 64 times and the share of ones gives the error to about 0.04 unit. The
       transistor-level decision is checked on an error that a testbench capacitor plants at five times the
       noise or more, and only its sign is checked.
     - The calibration's unit tests and the self-calibration bench. Not built yet: ``plan:module:calibration``,
       ``plan:bench:selfcal_decision``.
   * - 10
     - A sizer that uses 1/(WL) in place of 1/√(WL) can pass a prediction test, because a least-squares fit of
       the wrong law is pulled to the smallest area, the unit's, where it predicts only about 8 % high.
     - medium
     - The fit runs in log space and reports the exponent of a free fit and the rms residual. An exponent more
       than 0.1 from −0.5 or a residual above 10 % stops the tool.
     - ``tests/test_mismatch.py`` and the fault ``area_law``, which ``signoff run`` plants and catches. The
       predicted sigma of DNL and INL is also held within a factor of 1.5 to the 40 samples of the extracted
       array that sign-off measures for row ``dnl``, by ``tests/after_signoff.py`` after ``make compare``.
   * - —
     - Smaller corrections. A 2 µm unit moves by −18.7 % to +21.6 % across the cap corners, not ±11.5 %. A
       separate 15 pJ reset term counted the first transition from the sampled input twice, so the power at
       ff_cold is about 85 µW, not 100 µW.
     - low
     - The plan's figures were corrected. The sizer takes each cap corner from the kit's card.
     - The unit's range over the cap corners in the sizing report. The power figure is not built yet:
       ``adc_core:spec:power``.
   * - 11
     - The MSB was decided as sampling ended. At 12.95 MHz sampling took 152 ns of two periods, so the first
       comparator edge came before the bottom plates had left the input, and offset and noise chose the MSB.
     - high
     - The MSB trial gets half a period to settle like every other bit. The start edge is the sample instant
       and restarts the oscillator (see case 16), and SAMPLE falls 2 ns after it with code 512 on the bottom
       plates.
     - Row ``msb_settling``, from the ``sampling`` bench until the ``adc`` bench exists, and row
       ``conversion_codes``. Not built yet: ``adc_core:spec:conversion_codes``.
   * - 12
     - No row checked the codes of a transistor-level conversion. Weak drivers leave a 256 LSB step 7.7 LSB
       short at ss_cold, so an input at code 764 returns 768, and every row still passes because only the
       ``power`` bench closes the real loop and it reports power alone.
     - high
     - The ``power`` bench converts inputs just below codes 256, 512 and 768, outside its power average, and
       prints the largest difference from the behavioural loop.
     - Row ``conversion_codes``, at most 1 LSB at every corner. Not built yet:
       ``adc_core:spec:conversion_codes``.
   * - 13
     - The trim range counted fine reach that the search cannot use. With 4 LSB of coarse range and 7.5 LSB of
       fine reach, a part at +5 LSB takes its only coarse step without a toggle, and the fine counter counts the
       wrong way, while ``trim_range`` prints 0.52.
     - high
     - The coarse range alone covers 1.3 times the 3 sigma offset at every corner, and ``trim_range`` prints
       the coarse range alone.
     - Row ``trim_range`` and the sizer's test. Not built yet: ``adc_core:spec:trim_range``.
   * - 14
     - The input switches' gates led their plates by nearly twice the supply. At 1.98 V a plate left at VSS
       faces a gate boosted to about 3.9 V for several time constants as sampling starts.
     - high
     - A boosted gate rises no faster than the plates it drives, so it never leads them by more than VDD. The
       bootstrap's bottom plate, which is also the input switches' body, is paced by a long device, and the
       boosted gate follows it.
     - Row ``oxide_stress``, from the ``sampling`` bench. The boosted gates no longer set the figure, but the
       row is missed by the case of the held plates below, so ``adc_core:spec:oxide_stress`` stays open.
   * - 15
     - Sign-off's models carry no temperature coefficient on res_xhigh_po. The kit's combined library writes
       the body as an expression in its own voltage, and ngspice drops tc1 and tc2 on such a resistor. The
       short run ``ngspice -b tests/cases/decks/res_xhigh_po_temperature.spice`` prints the kit's 0.35 µm ×
       20 µm resistor at 147.29 kΩ, 147.29 kΩ and 147.25 kΩ at −40 °C, 27 °C and 125 °C, while a plain resistor
       with the card's coefficients moves by +11.1 % and −11.8 % against 27 °C. Every oscillator row would hide
       the drift.
     - high
     - The ``osc`` rows stand as sign-off measures them. The project's own oscillator bench restores the
       body's coefficients from the kit's ngspice library and is a CI gate.
     - The own oscillator bench, which first checks a resistor alone against the coefficients. Open as the tool
       row ``plan:osc:resistor_temperature``; the bench is not built yet (``plan:bench:osc``).
   * - 16
     - A free-running clock moved the sample instant by up to a period. The conversion started on the clock's
       next edge after the 1 µs start, so the sample instant wandered by 77 ns to 83 ns, which gives 23 dB to
       24 dB of SNDR on the specification's tone with an ideal quantizer.
     - high
     - The start edge is the sample instant. TOPS opens on it, and it restarts the oscillator, whose first
       edge comes half a period later for the MSB.
     - The ``osc`` bench's first half period against the steady one, and the ``adc`` and ``power`` benches,
       which drive the core from an ideal 1 µs start. Not built yet: ``plan:bench:osc``, ``plan:bench:adc``,
       ``plan:bench:power``.
   * - 17
     - A count of periods in 1 µs could not hold the clock in its window. With a free-running clock the count
       was 12 or 13 by phase, so a part at 12.5 MHz stepped down to 11.64 MHz in half the intervals.
     - high
     - With the oscillator restarted at each start, the count is the integer part of f·1 µs and finds
       12.0 MHz exactly. The upper edge, 12.95 MHz, is read at each start edge from a second threshold at 90 %
       on the capacitor of the second half period.
     - Rows ``trimmed_rate`` and ``held_code`` and the tracking model's tests. Not built yet:
       ``osc:spec:trimmed_rate``, ``osc:spec:held_code``.
   * - 18
     - ``held_code`` failed at its first conversion whatever the logic did. A part trimmed to 12.5 MHz at
       27 °C and put at −40 °C runs at 11.38 MHz, so its first conversion takes 1055 ns.
     - high
     - The temperature is ramped at 1 °C every 100 conversions, far faster than a die heats, and every
       conversion must keep the clock between 11.85 MHz and 12.95 MHz.
     - Row ``held_code``. Not built yet: ``osc:spec:held_code``.
   * - 19
     - The comparator trim drifts by several LSB with temperature. The coarse correction scales with absolute
       temperature while the offset stays nearly constant in volts, so a 3 sigma part trimmed at 27 °C is
       −2.6 LSB off at 125 °C, and both residual rows re-trim at their own corner.
     - medium
     - The fine body-bias loop also runs in the background, on one comparison with equal inputs in every
       tracking phase, and borrows a coarse step at either end of its counter.
     - Row ``offset_drift``. Not built yet: ``plan:bench:comparator_trim``.
   * - 20
     - 'tool:' rows on every oscillator corner would block every release, because startup, trim_capture and
       trimmed_rate are measured at −40 °C and 125 °C while the models lack the coefficient.
     - medium
     - The rows stand as sign-off measures them, and one 'tool:' row records the gap, with the own bench as a
       gate. That row still holds a release until the tool can simulate the coefficient.
     - The pending list and the own oscillator bench. Not built yet: ``plan:bench:osc``.
   * - 21
     - The background offset decision was taken while the input moved. During tracking the input's current
       flows through the top-plate switch, so the comparator sees 1.45 LSB for every nanosecond of its time
       constant on the specification's tone, and a behavioural model of the planned loop let the offset wander
       above 0.5 LSB in 74 % of records with ±1 LSB of such error.
     - high
     - Not made yet. The decision should be taken after the tenth decision of a conversion, with TOPS closed
       and the bottom plates held at the final code, and a late tenth decision should give no vote.
     - Not built yet (``plan:module:calibration``, ``plan:bench:adc``).
   * - 22
     - The self-calibration as planned never changed the output. At five times the fitted unit sigma 95.2 % of
       2,000 behavioural arrays already met DNL and INL, so a rule that picks the fewest bits picks none, and a
       correction added to a 10-bit output changes no code while the weight error is under 0.5 LSB.
     - medium
     - Not made yet. The top five bits should be calibrated, the corrected output carry two fractional bits
       and be judged by its INL and SNDR, with errors planted of both signs.
     - Not built yet (``plan:module:calibration``, ``plan:module:sar_loop``).
   * - 23
     - A 4 LSB coarse step could not pass the sizer's own reach check. The coarse step grows 1.32 times from tt
       to ff_hot, so 4 LSB at tt is 5.27 LSB at ff_hot, and 1.25 × 5.27 = 6.59 LSB exceeds the fine reach of
       15 × 0.419 = 6.19 LSB at −3 sigma. The largest step at tt that passed was 3.76 LSB, so the sizer would
       always have departed from the specification's 4 LSB.
     - medium
     - When the fine count reaches 8 without a toggle, the search steps the coarse code back by one and counts
       from zero the other way. The sizer's check takes the largest distance that this search counts, eight of
       the largest fine steps before the turn or the largest coarse step less eight of the smallest after it,
       and holds 1.25 times it within the reach of 15 steps at −3 sigma. For ``specs/sar10.yaml`` that distance
       is 3.61 LSB to 3.93 LSB against 6.01 LSB to 6.53 LSB of reach.
     - ``tests/test_calibration.py``: parts just short of and just past the step-back point on each side of
       zero, a step back from a larger code, and a part that still runs out of fine codes.
       ``tests/test_trim.py``: the search distance by hand, and the check just inside and just past its limit.
       The ``comparator_trim`` bench plays the same search (rows ``residual_offset`` and
       ``residual_offset_extremes``).
   * - 24
     - Comparator memory biased the self-calibration's share of ones. With a memory of 0.1 LSB toward the last
       decision, 64 repeated comparisons settle at a share that reads a residue of 0.1 LSB as 0.168 LSB at
       ss_cold, or 0.44 times with memory of the other sign, against an MSB error to be measured of 0.02 LSB to
       0.035 LSB.
     - medium
     - Not made yet. Four decisions of a fixed sign should precede each of the 64 comparisons, so the memory
       left is a constant that cancels between the two sides, and the model should take the row ``memory``'s
       limit as a decision-dependent offset. The row itself is built and met on the schematic.
     - Row ``memory``; the rest not built yet (``plan:module:calibration``).
   * - 25
     - The top-plate difference was checked against a hand figure that is zero. Mirror-image routes give equal
       hand sums, so the ratio check fails on a correct layout, while a doubling of both routes would pass.
     - low
     - Not made yet. Each side's route capacitance outside the array should be compared with its own hand sum
       within a factor of 1.5, and the difference reported beside them without a hand check.
     - Not built yet (``plan:cell:adc_core``).
   * - —
     - The first array broke capm.10, which signoff's decks do not check. Its met1 tracks and guards ran under
       every MIM of their row, 5,006 met1 edges inside a MIM, and its VSS met2 ring ran under the dummies of
       the top and bottom rows. The SkyWater periphery rules forbid nwell, diff, tap, poly, li1 and met1 from
       straddling a capm. The same table names the metals around the MIM one level low elsewhere, so met2 is
       held too.
     - high
     - The array is rewired so that no met1 or met2 edge lies inside a MIM (see Layout in the design
       description), and ``layout/check_capm.py`` checks every built array in ``make``. The kit's older
       KLayout deck (sky130A.lydrc) gave the same count for met1 on the first array, 2,503 on the side cell
       that both sides share.
     - ``layout/check_capm.py`` in ``make layout`` and its tests. Open as ``plan:drc:capm.10``, a tool row,
       because signoff's DRC leaves the rule out. The short run that shows it: in a copy of the project with
       ``tests/cases/layouts/capm_straddle.patch`` applied and the array rebuilt, ``layout/check_capm.py``
       counts 4 met1 edges inside 2 MIMs, and ``signoff run signoff/adc_core.toml --only drc`` reports no
       violation.
   * - —
     - The comparator's schematic netlist simulated without junction capacitance. xschem's LVS form writes
       each MOS as L, W, nf and m only, so the kit's models took zero drain and source areas. On the input
       pair of 4 fingers that leaves out the drain junction of P and Q, part of the capacitance that sets the
       integration time and so the noise.
     - medium
     - Transistor cells are netlisted in xschem's simulation form, which adds the symbol's diffusion areas and
       perimeters. Netgen's setup for the kit drops those properties, so the same netlist serves LVS.
     - ``tests/test_schematic_cell.py``, which checks the diffusion terms on three lines of its test cell.
   * - —
     - ngspice stops at the ss corners on the kit's nfet_01v8 of L = 0.15 µm in 1 µm fingers (bin 24), whose
       parameter check finds Pclm and Drout negative, unless ``ng_nomodcheck`` is set.
     - low
     - Both the project's runner and signoff set ``ng_nomodcheck``, so the check is skipped as the kit's own
       set-up does.
     - Every run at ss_cold and ss_hot of the gm/ID sweep and the comparator bench.
   * - —
     - ngspice's trnoise source, which the plan names for the comparator's noise in transients, does not repeat.
       It draws new values on every run whatever ``.option seed`` or ``rndseed`` says, so a bench that uses it
       is not fixed-seed. The test of the source failed in one of eight runs and read sigma 9 % to 14 % high in
       the seven that passed. Its first few thousand values are also flatter than a Gaussian: with the rms set to 1,
       0.44 to 0.47 of the first 4,000 values lie within ±0.6745 instead of 0.50.
     - low
     - The comparator's noise enters transients as a Gaussian ``trrandom`` source held for one clock period,
       which repeats with the seed and reads 0.481 mV of sigma from 2,000 decisions against 0.489 mV set.
     - ``tests/test_comparator.py``: the decision sigma within 15 %, and two runs with one seed giving the same
       decisions.
   * - —
     - VALID rose while both outputs were still mid-rail at small inputs. In the first comparator, VALID came
       from a NAND of the two buffered outputs, and at 0.001 LSB at tt the outputs stood at 1.26 V and 0.88 V
       as VALID crossed half the supply, so the SAR logic could capture a level between the logic thresholds.
     - medium
     - VALID is the exclusive or of the outputs, from three NANDs, and the logic takes L = 0.18 µm. The bench
       also decides ±0.001 LSB and requires both outputs beyond 0.3 and 0.7 of the supply as VALID rises at
       every decision. The cell passes at 1e-5 LSB at tt and ff_hot and at 1e-7 LSB at ss_cold, and fails at
       1e-6 LSB at tt, where the latch hangs for the whole window. No latch removes that window, so the SAR logic
       must bound its wait for VALID.
     - The ``comparator`` bench at every corner; ``tests/test_comparator.py`` runs it at 1e-7 LSB on a
       behavioural stand-in of the cell, whose latch is balanced there, and expects the refusal. The sized cell
       trips at +0.0035 LSB and is no longer balanced at that input, so no test runs the case on it.
   * - —
     - The noise bench cut its band short. A sweep of 20 points a decade from 1 kHz stops at the last point
       below 1/(2·Tint), so at ff, 1.62 V and 125 °C it ended at 1.0 GHz instead of 1.09 GHz, and the noise read
       up to 5.6 % low.
     - low
     - The sweep takes six decades that end exactly at 1/(2·Tint).
     - The ``comparator`` bench.
   * - —
     - The bench could not show an incomplete reset. Each timed decision followed one of the other sign, which
       the latch's memory helps, so a reset of 0.6 ns still passed at ss_cold.
     - low
     - The bench times a decision after one of each sign. The design's 5 ns reset leaves P and Q within 18 µV
       of each other at the next clock edge at ss_cold, 14 µV at tt and 12 µV at ff_hot.
     - ``tests/test_comparator.py``, which runs the bench with a 0.6 ns reset at tt on a behavioural stand-in
       whose latch needs about 1 ns to clear, and expects a wrong decision. The sized cell's own reset time is
       not tested since the stand-in replaced it.
   * - —
     - The sign check read only the winning output, so a latch that raised both outputs passed, and the bench
       printed its figures before the check.
     - low
     - Both outputs are checked at every decision, and the deck prints no figure when a check fails.
     - ``tests/test_comparator.py``, with the outputs swapped in the netlist.
   * - —
     - The clock input loaded its driver with 10 fF to 12 fF, against at most 10 fF for a control input of the
       core, and the output stage leaked about 1.1 µA at ff_hot, so the comparator took 7.6 pJ a conversion
       against the budget's 6 pJ.
     - low
     - Two inverters buffer the clock inside the cell, which loads its driver with 1.6 fF to 2.0 fF on the
       schematic, and the logic takes L = 0.18 µm. Eleven decisions take 6.5 pJ at ff_hot, still above the 6 pJ
       budget, most of it in the integration capacitors, while the power row keeps its margin.
     - The ``comparator`` bench's ``clock_ff`` and ``energy_pj``; the ``power`` bench, not built yet
       (``plan:bench:power``).
   * - —
     - The input devices' bodies forward-bias once the ladder moves them. During evaluation the tail node sits
       near 0 V and is kicked to −22 mV to −37 mV, so a body at 0.2 V is forward-biased by up to 0.24 V. That
       draws 15 nA through both bodies at ff, 1.62 V and 125 °C, about 0.04 LSB at the input, so the plan's
       claim that the taps never forward-bias a junction does not hold. The body nodes also take ±100 µA
       capacitive kicks, and taps of 100 kΩ lengthen Tint from 0.367 ns to 0.481 ns at tt.
     - low
     - Each body has 128 µm² of pfet gate to VDD, and the taps span 47 mV to 152 mV at tt and 52 mV to 168 mV at
       ff. Both benches drive the bodies through the cell's own ladder and trees. The forward bias during
       evaluation was not measured again with the decoupled ladder.
     - The ``comparator`` and ``comparator_trim`` benches on the cell with its ladder, at every corner.
   * - —
     - A specification that the array plan refuses (``resolution: 12``, a row pair of 128 units against 64 on
       one net) stopped ``inuvar size`` only after the pair Monte Carlo, which left ``build/<name>/mismatch/``
       behind, and an ngspice failure halfway left a partial folder. The user guide says that nothing is written.
     - low
     - The tool checks the plan's structure before any simulation runs and works in a hidden folder beside the
       results, which replaces them only when the whole run has passed. The message quotes the end of the failed
       tool's log.
     - ``tests/test_spec.py``: the 12-bit case with a runner that must not be called, a runner that fails at
       once, one that fails at the gm/ID sweep after the real pair Monte Carlo and xschem, and earlier results
       that a failed run leaves as they were.
   * - —
     - A disabled auxiliary unit with a floating source charges that source from the input during evaluation.
       In a development run of the schematic with one unit of 0.42 µm by 0.5 µm a side, the disabled right unit
       put 8.4 µA into Q at tt while the left one was enabled, and the trip point moved by +1.06 LSB, where the
       same unit with its source held moved it by −5.08 LSB.
     - high
     - A pfet holds a disabled unit's source at its own drain, so the unit carries no current and no node floats.
     - The sizer's simulation of every coarse level at every corner, and ``tests/test_trim.py``, which requires
       positive steps.
   * - —
     - With one park switch a bit, the capacitance that a bit takes off its side was not binary-weighted, so the
       coarse steps at the bits' carries shrank. The step from code 3 to code 4 was 0.25 LSB at tt and −0.26 LSB
       at ff_hot, so the coarse trim was not monotonic.
     - high
     - Every device of a bit scales with its units, the park switch included, and the sizer refuses steps that
       are not positive. The carry from 3 to 4 is now 1.64 LSB at tt, against 1.8 LSB to 2.1 LSB for the other
       steps.
     - ``tests/test_trim.py``: a step of zero fails the sizer's limits, and the chosen trim meets them at every
       corner.
   * - —
     - The plan's only bound on a coarse step, 7 LSB, lets through a step that the fine counter cannot cover. The
       fine reach is 15 steps of 0.42 LSB at ff_hot, 6.3 LSB, so a coarse step of 6.5 LSB passes and leaves every
       part that ends one step past zero with over 0.2 LSB that no fine code removes. Two magnitude bits on units
       of L = 1 µm give 4.95 LSB at +3 sigma at ff_hot against a reach of 6.19 LSB.
     - medium
     - The sizer also requires 1.25 times every coarse step at +3 sigma to lie within the fine reach at −3 sigma,
       which chooses three magnitude bits on units of L = 2 µm.
     - ``tests/test_trim.py``, a reach just short of and just past the margin.
   * - —
     - The gm/ID tables hold fingers 1 µm wide, and the kit bins the model of a 0.42 µm device apart, so the
       coarse steps that the tables predict were 7 % to 15 % off the simulation, enough to choose a code whose
       range falls short at ss_cold.
     - medium
     - The sizer simulates every candidate that the tables accept, without mismatch at every corner, and the
       simulated steps decide.
     - ``tests/test_trim.py``: predicted and simulated steps within a factor of 1.35 at every corner.
   * - —
     - The ladder's behavioural resistors make the first Newton step of an operating point singular at ff_cold
       with FDIR high in the trim bench, and at ff_hot in the ``comparator`` bench. ngspice recovers by gmin
       stepping, but the project's runner takes the warning as a failure.
     - low
     - Both benches put a 1 TΩ shunt on every node (``.option rshunt=1e12``), 1 pA at 1 V.
     - Both benches at every corner.
   * - —
     - The background loop's restart at an end of the fine counter moves the trip point the wrong way by 15 fine
       steps less one coarse step, about 4 LSB, and the loop needs about ten steps to come back. A crossing in the
       last 150 conversions of the 512 would leave the row's residual above 0.5 LSB.
     - low
     - None in the circuit, since the plan asks for the restart at the other end. The drift that the bench sees
       needs one crossing at most, early in the loop.
     - Row ``offset_drift``, and ``tests/test_calibration.py``, which crosses each end in both directions.
   * - —
     - The ladder's resistors have a voltage coefficient that turns their resistance negative at some ten volts,
       so an operating point has false roots with the ladder at tens of volts. One comparison of a mismatch sample
       at tt started from such a root (a tap at 66 V), decided the wrong way, and left that sample 0.34 LSB off
       where 0.09 LSB was reachable.
     - medium
     - Both benches start every tap near its design voltage (``.nodeset``), and the trim bench fails a comparison
       whose operating point puts the ladder outside 0 V to 0.2 V.
     - The ``comparator_trim`` bench's check at every comparison; ``make compare``, whose replay of sign-off's
       30 samples of row ``residual_offset`` agrees with the trim model's choice away from close calls.
   * - —
     - A decision hangs on a millivolt between two nodes near 1.5 V, under the default truncation error of a
       transient. With steps of up to 100 ps the ``comparator`` bench decided a 0.5 LSB input the wrong way at
       ff_cold, and steps of 200 ps moved the trim bench's trip points by up to 0.05 LSB there.
     - medium
     - The ``comparator`` bench takes steps of at most 50 ps, which at ff_cold agree with 20 ps within 1.4 %.
       The trim bench takes ``trtol=1`` at the fast corners, which matched 20 ps steps.
     - Runs at ff_cold against steps of 20 ps, recorded in the design description.
   * - —
     - The background loop never holds a code: it steps every 15 decisions, so the offset keeps switching between
       the two fine codes around zero, 0.42 LSB to 0.46 LSB apart. A behavioural model of an ideal 10-bit SAR
       with that dither and 0.2 LSB of comparator noise reads 57.96 dB of SNDR on average (worst 57.25 dB)
       against 59.76 dB with a fixed offset, below the row's 58 dB, and puts a spur near −64.5 dBc, short of
       the stretch row's 68 dB. No row sees it, because ``offset_drift`` reads one final value and the ``adc``
       bench does not run the loop. Found by a review of the changed trim with Python models, not by a
       transistor-level run.
     - high
     - Not made yet. After a reversal the loop should keep the better of the two codes, by the share of ones
       over 64 comparisons, and hold it for some 64 steps before it tests again, which the same model puts at
       59.4 dB. The SNDR budget must count the dither that remains.
     - Not built yet: ``adc_core:spec:sndr``, and a test of the loop in ``tests/test_calibration.py`` that a
       constant offset holds a constant code (``plan:module:calibration``).
   * - —
     - The restart at the other end of the fine counter jumps by 15 fine steps less one coarse step, 4.6 LSB to
       5 LSB at −40 °C, where the coarse step shrinks to about 0.87 of its value at 27 °C. A review model puts
       8 % of parts through such a jump on cooling and 47 % of parts spread over ±3 sigma of the plan's drift,
       and a 4,096-point record that holds one jump reads 51.9 dB to 53.3 dB. ``offset_drift`` still passes,
       because every walk ends within 34 steps, and none of its ten samples drifted far enough to jump.
     - medium
     - Not made yet. The count should pass through zero by turning the direction bit over, wrap only at ±15,
       and restart at the count that keeps the correction continuous. The plan and the trim model change with it.
     - Not built yet (``plan:module:calibration``); cases at 3 sigma for ``offset_drift``.
   * - —
     - The ladder's top resistors are 0.35 µm wide, where sign-off's library reads res_xhigh_po 28 % above the
       kit's ngspice library at 27 °C (147.3 kΩ against 114.8 kΩ for 0.35 µm by 20 µm). On the kit's library
       the ladder would draw about 2.25 µA and 4.5 µW at ff_hot, past the 2 µA of the plan and the budget's
       4 µW; at 1.41 µm the two libraries agree within 4 %.
     - medium
     - Every resistor of the ladder is 1.41 µm wide, the 1.6 MΩ to the top tap in 16 resistors of 58 µm. The
       sizer simulates the ladder alone on the kit's ngspice library at every corner, with its temperature
       coefficients, once with the generic model and once with the kit's fixed 1.41 µm model, and holds the
       larger current to 2 µA: 1.76 µA at ff_hot, against 1.62 µA in sign-off's simulation of the cell.
     - ``tests/test_trim.py``: every resistor of the sized cell is 1.41 µm wide, the current on the kit's
       library against the card's with the body's coefficients by hand at every corner (within 1 %), and the
       current limit just inside and just past 2 µA on each library.
   * - —
     - The bodies remember the last decision. Each body's 0.95 pF of decoupling sits behind 38 kΩ to 116 kΩ of
       taps, a time constant of 36 ns to 110 ns against a period of 77 ns, and the losing side's drain kicks its
       body as it falls. The review estimates 0.03 LSB to 0.05 LSB of memory from the input device alone, and
       0.1 LSB to 0.2 LSB if the auxiliary units share its p-well. The trim bench starts every comparison from
       rest and cannot see it. The decoupling to VDD also moves the bodies with the supply, which the review puts
       at 0.07 LSB for 10 mV of VDD at a full fine count.
     - medium
     - The auxiliary units sit in the substrate with their bodies at VSS, outside the input devices' wells, and
       each body is decoupled to VSS by a MIM capacitor 22 µm square (about 1 pF) in place of the pfet gate to
       VDD. The ``comparator`` bench finds the trip point after eight decisions of each sign at the full fine
       count in each direction, and row ``memory`` holds the largest shift to 0.1 LSB at every corner. On the
       cell before the change the shift was within the bench's resolution of 0.008 LSB at tt, but the trip
       point after eight decisions lay 0.12 LSB further out than from rest. After the change ``signoff run`` in
       CI at d8ae2fa gave at most 0.016 LSB (ss_hot), and the trip point after eight decisions lay at most
       0.051 LSB (ff_hot) from the one from rest.
     - Row ``memory``. ``tests/test_comparator.py``, on a behavioural stand-in of the cell: a planted memory of
       0.12 LSB is read within 1/128 LSB, as are 0.05 LSB and none, and a history placed on the wrong side of the
       trip point is refused. ``tests/test_trim.py``:
       the sized cell's units have their bodies at VSS and its bodies MIM capacitors to VSS.
   * - —
     - The sizer took three magnitude bits with coarse steps of 1.6 LSB to 2.1 LSB at tt, against the 4 LSB
       that the specification describes, and neither the report nor the design description said so.
     - medium
     - The sizer aims the mean coarse step at tt at the specification's 4 LSB. It sets the units' width from
       the tables, corrects it by simulation at tt until the mean step is within 3 % of the aim, and only then
       checks every corner. For ``specs/sar10.yaml`` it takes two magnitude bits of 0.62 µm by 1 µm units,
       with a mean step of 3.94 LSB at tt. The fall-back to smaller steps that this fix first held was taken out
       again (case 27).
     - ``tests/test_trim.py``: the chosen step is the specification's, its mean at tt within 3 %.
   * - —
     - The comparator, its trim and their benches took the LSB as 2·VDD/1024 whatever the specification gave.
       With VREF held at 1.2 V the sizer wrote the same comparator as at 1.8 V and reported 0.133 LSB of noise
       at tt, which is 0.199 LSB of 2·1.2 V/1024. At 8 bits it sized the comparator four times too finely and
       printed its figures in LSB of 10 bits.
     - high
     - One definition of the LSB at each corner, 2·VREF/2^N with VREF following the supply only when the
       specification gives it at the nominal supply. The sizer writes ``reference.spice`` and every bench takes
       ``vref`` and ``bits`` from it, through ``[spice] include`` under ``signoff``. The report gives the LSB of
       each corner.
     - ``tests/test_reference.py``: the comparator of ``specs/sar10.yaml`` keeps its sizes and figures of
       a78be27, and with VREF at 1.2 V the noise at tt is 0.107 LSB predicted and 0.112 LSB simulated against
       0.15 LSB, with 16 capacitor fingers against 3, since the allowance now holds at every corner (case 26). ``tests/test_comparator.py`` runs the bench on one cell
       with both references and finds the noise 1.5000 times larger at 1.2 V.
   * - —
     - The array's kT/C was taken against a VREF scaled with the supply, 1.08 V at ss_hot for a VREF of 1.2 V
       that is held fixed, which overstated it in LSB by 11 %.
     - low
     - The same definition of the LSB, at ss_hot.
     - ``tests/test_cdac.py``, with VREF held at 1.2 V.
   * - —
     - A fixed VREF above the lowest corner's supply (1.62 V) was accepted, although the top plates swing up to
       VCM + VREF/2 and would leave the supply at the 1.62 V corners.
     - medium
     - The specification reader refuses it with both values in the message.
     - ``tests/test_spec.py``: 1.7 V and 1.621 V are refused, 1.62 V is accepted.
   * - —
     - The ladder was designed for a fine step of 0.47 LSB whatever its segments' mismatch. With VREF held at
       1.2 V the tap step is 2.31 mV, the segments 1.26 µm long and the fine step 0.5003 LSB at +3 sigma at
       ff_hot, so every candidate failed. At 8 bits the target asked for 14 mV taps, which the ladder cannot
       hold, and the sizer stopped at its first step.
     - medium
     - The tap step is capped where the top tap comes within 5 % of 0.2 V at 1.98 V, and shortened until the
       fine step at +3 sigma is within 0.5 LSB at every corner (2.28 mV at 1.2 V). ``specs/sar10.yaml`` keeps
       its 3.50 mV.
     - ``tests/test_reference.py``: the tap step at 1.2 V holds the fine step within 0.5 LSB and one 1 % longer
       does not, the step at 8 bits keeps every tap between 0 V and 0.2 V, and the 1.2 V trim meets every limit
       of the sizer.
   * - —
     - A trim candidate's levels were simulated with comparison windows from the decision times of the cell
       without the trim's devices. At 8 bits a comparison of 30 mV at ss_cold did not resolve inside the window.
     - low
     - Each candidate's window comes from its own predicted decision time with its devices and capacitors.
       For ``specs/sar10.yaml`` five of the 40 coarse levels at tt moved by one or two bisection steps
       (0.012 LSB or 0.024 LSB), and the choice and every bench figure stayed as they were.
     - ``tests/test_reference.py`` (the sizer's levels at 1.2 V and at 8 bits).
   * - —
     - At 8 bits the noise allowance needs no integration capacitor, and a device of zero fingers stopped the
       schematic writer.
     - low
     - A comparator with no integration capacitor leaves the device out.
     - ``tests/test_reference.py``, which draws the 8-bit cell with a trim candidate.
   * - —
     - No comparator trim is found at 8 bits. The fine reach is about 2.2 LSB, because the ladder caps the tap
       step, and at the specification's 4 LSB the tables turn every candidate down, since the fine search would
       count more than 1/1.25 of the reach. The smaller steps that the sizer used to try failed too: from 2 LSB
       to 1.5 LSB the candidates took units up to 4 µm long, whose coarse levels were not monotonic.
     - medium
     - Not made yet. ``inuvar size`` stops at the trim for 8 bits within a minute, naming the check that
       limited the nearest candidate (case 27), and the README says so.
     - ``tests/test_reference.py`` lists the case as a miss; ``plan:module:trim_at_8_bits``.
   * - —
     - The comparator's benches gave a comparison no more time than four of the schematic's decision times (trim
       bench) or 8 ns and 10 ns (memory case). The extracted cell decides about three times slower, so a
       comparison near the trip point did not resolve in time and every run of the trim bench and the memory
       case at tt failed without a figure.
     - high
     - A comparison has the clock's high phase at the fastest clock of the trim window, 72.2 ns, as in a
       conversion. The trim bench keeps the largest time step of its former window, so the schematic's trip
       points did not move.
     - ``signoff run``: every comparator row measured on the extracted netlist at every corner and sample.
   * - —
     - The first layouts routed P and Q, and X and Y, on tracks with different neighbours, and the A B B A pair
       gives P a longer track than Q. The extracted cell had X and Y 4.6 fF apart and took a 0.5 LSB input the
       wrong way at ss_cold.
     - high
     - The pair and core rows send every terminal up, and their channels are packed in mirror image: each
       mirrored pair between VSS shields, overlapping pairs on two tracks of equal reach, trunks at mirrored
       places. P and Q now differ by 0.7 fF of 56 fF and X and Y by 0.7 fF of 50 fF.
     - Row ``decision_time`` and the 0.5 LSB decisions of the ``comparator`` bench at every corner;
       ``tests/test_comparator_layout.py`` (mirrored packing, common centroid).
   * - —
     - The wiring of the comparator's units' source nodes (AL0 to AR1) raises the coarse step. A parked unit's
       keeper ties the node to its integration node, so each code adds the node's capacitance to one side. With
       19 fF on AL1 the coarse range at ff_hot passed the trim bench's 24 LSB bracket, and 7 of 40 samples at the
       extreme corners gave no figure.
     - medium
     - The keepers sit beside their units in the deep n-well's nwell and the nodes take the lowest tracks, which
       leaves 9.3 fF and 13.3 fF. Every sample trims to 0.227 LSB or less, but the mean step at ff_hot is
       7.49 LSB against the 7 LSB that the sizer holds on the schematic. Not made: a unit and its switch drawn as
       one cell that shares the node's diffusion, and trim levels sized with the node's extracted capacitance.
     - Rows ``residual_offset`` and ``residual_offset_extremes``; ``build/sar10/comparator_extracted.md``.
   * - —
     - The comparator's layout has one guard ring a finger and routes every net through channels, so it measures
       137 µm × 246 µm and carries 1.68 pF of wiring. P and Q take 56 fF each against 33 fF of integration
       capacitance, the energy of a decision at ff_hot is 2.44 pJ, and eleven decisions take 27 pJ against the
       budget's 6 pJ. The cell does not fit the core's budget of about 450 µm × 260 µm beside the 383 µm × 176 µm
       arrays.
     - high
     - Not made yet. The core's assembly needs a compact comparator with multi-finger devices that share their
       diffusion, and the integration capacitors resized for the wiring that remains.
     - ``plan:cell:adc_core`` and ``adc_core:spec:power`` in ``signoff/pending``.
   * - —
     - With the comparator's benches on its extracted netlist, CI takes 3637 s held to two cores at 577c008 and
       3828 s at e564624, over the hour, and 109 to 121 core-minutes against the plan's 100. ``make test``
       extracted the array again and ran its 40-sample Monte Carlo and 30 trimmed comparator samples of the
       schematic, beside the same Monte Carlos in ``signoff run``, and its unit tests ran whole benches at
       several corners.
     - medium
     - Every Monte Carlo runs once, inside ``signoff run``, and ``make compare`` reads its samples afterwards.
       The unit tests run on the smallest input that shows each behaviour, the comparator bench's logic on a
       behavioural stand-in. The sizer's runs go side by side, and the memory case's second bisection starts
       from a narrower bracket on the same grid. A stop of the memory case's transients and the KLU solver saved
       nothing. CI took 2215 s at 67bf0ca and 1686 s at 2d41c1a held to two cores, 71.5 and 54.4 core-minutes,
       with ``make test`` at 96 s and 54 s.
     - The steps of CI time, timed at every change of a bench, cell or sample count.
   * - 26
     - The noise allowance could exceed the specification's limit. The sizer held the allowance at tt only and
       allowed a third more at every other corner, and the reader accepted allowances up to 0.5 LSB. A
       specification of VREF held at 1.3 V with 0.25 LSB was sized without complaint to a comparator predicted
       at 0.327 LSB at ff_hot (0.258 LSB simulated), above the row's 0.3 LSB; 0.5 LSB would have given about
       0.67 LSB.
     - medium
     - The integration capacitors hold the predicted noise to the allowance at every corner, in that corner's
       LSB, and the report's comparator table gives the allowance beside each corner's predicted and simulated
       noise. The reader refuses an allowance above 0.3 LSB with a message that names the field and the limit,
       before anything is written. ``specs/sar10.yaml`` allows 0.2 LSB, the SNDR budget's worst-corner figure,
       and its comparator keeps its 3 capacitor fingers.
     - ``tests/test_spec.py``: 0.3 LSB accepted, 0.3001 LSB refused, a garbled and a missing allowance refused,
       and 0.5 LSB stops ``inuvar size`` with nothing written. ``tests/test_comparator.py`` (class
       CapacitorStep): the capacitor step on gm/ID tables of ``tests/cases/gmid/`` without simulation, for
       0.2 LSB with VREF following the supply and 0.25 LSB with VREF held at 1.3 V, holds every corner at or
       below the allowance, and one finger fewer misses at a corner other than tt.
   * - 27
     - The trim sizer searched below the specification's coarse step. When no candidate met the checks at
       4 LSB, it stepped its target down by 0.25 LSB to 1.5 LSB and tried every magnitude width and unit length
       at each. An 8-bit specification at VREF 1.2 V ran for more than 50 minutes on two cores without an
       answer, and a smaller step would not have been the trim that the specification describes.
     - medium
     - The coarse step stays at 4 LSB at tt. The sizer tries every magnitude width and unit length there and
       otherwise stops with the check that limited the nearest candidate, naming the specification's step.
     - ``tests/test_trim.py``: the sizer stops at 4 LSB with the nearest candidate's check and asks for no
       levels run, and the choice of the nearest candidate with unequal candidates in both orders.
       ``tests/test_reference.py``: the 8-bit case stays a listed miss. ``plan:module:trim_at_8_bits`` gives the
       run's message and time.
   * - —
     - The sizer holds the predicted noise to the allowance, not the bench's figure. At ss_cold the bench reads
       6.5 % and 8.5 % above the prediction (0.114 LSB against 0.107 LSB for ``specs/sar10.yaml``, 0.115 LSB against
       0.106 LSB for VREF held at 1.3 V with 0.25 LSB), so a specification whose allowance binds at ss_cold
       could be given a comparator whose simulated noise there lies a little above its allowance. In both runs
       the binding corners were ss_hot and ff_hot, where the prediction is 4 % to 13 % above the bench, and
       the row's 0.3 LSB was not approached. Found by reading the two sizing reports.
     - low
     - Not made. The report's comparator table puts the allowance beside the predicted and simulated noise of
       every corner, so the gap shows; the row ``comparator_noise`` holds the simulated figure to 0.3 LSB.
     - The sizing report; row ``comparator_noise``.
   * - 28
     - The CI budget leaves no room for the core's benches. The comparator's benches on its extracted netlist
       take most of the plan's 92 core-minutes, and one clock period of a transistor-level conversion costs
       several seconds of processor time, so the ``sampling``, ``adc``, ``power`` and ``osc`` benches could not
       be added without passing the hour.
     - high
     - A core-minute ledger for the whole first release, with the benches not built yet priced from one
       transistor-level conversion and one compressed cycle of the ``adc`` bench, timed on the extracted
       comparator and array with ideal switches. The first release was priced at 113 core-minutes against 92, and
       at 140 once the ``sampling`` bench was measured at 28.7 core-minutes on the switches' schematics with its
       1 ns step (CI at f8764d5): the comparator's and trim's benches take 59.8 against 35, and the core's
       benches 66.7 against 25, 31 of it priced for the ``power`` bench. Not made: the compact comparator, which must bring its
       benches to 35, and a cheaper time point for the switches.
     - The ledger of CI time; ``plan:ci:core_minutes`` in ``signoff/pending``.
   * - 36
     - The core's benches would need about twelve times their CI budget at the 50 ps largest step that the
       comparator's decisions need, if the ``adc`` bench's record were run with it.
     - high
     - The ledger prices the ``adc`` bench's 128 compressed cycles with and without the cap, from one compressed
       cycle timed now. Without the cap the held value of one cycle moved by 0.005 LSB, inside the 0.01 LSB that
       the bench must show at tt before it drops the cap, but with ideal switches only. The ``power`` bench's
       four conversions keep the cap, because its decisions need it. The comparison of held values on the
       extracted core is not made yet.
     - The benches not built yet in CI time; ``plan:bench:adc`` and ``plan:bench:power`` in ``signoff/pending``.

   * - —
     - Plates held at VREF are kicked above VDD whenever the top plate of their side steps up, and plates held
       at VSS below it when it steps down. With VREF equal to VDD, the input switch, the driver to VSS and the
       driver to VREF of a held plate then see more than VDD across their gate oxide. The ``sampling`` bench
       reads 1.140 to 1.187 of VDD at the five corners (CI at eb8b586), the worst after the second trial of a
       rejected MSB, where a quarter of the side's units step at once.
     - medium
     - Not made, because no driver holds a plate at its rail while the same array steps it through the top
       plate. The kick is set by the ratio of the holding driver's time constant to the stepping one's, and
       every plate has the same driver. Three attempts at ss_cold and ff_hot gave 1.140 and 1.187 with the
       sized drivers, 1.133 and 1.180 with both drivers twice as wide, and 1.394 and 1.333 or 1.578 and 1.383
       with the last inverter before each driver gate 1 µm or 3 µm long, which slows the stepping drivers
       (the sampling bench outside CI at dfe1db0, design description, Sampling bench).
     - Row ``oxide_stress``; ``adc_core:spec:oxide_stress`` in ``signoff/pending``.
   * - —
     - Plates left above the input floated at the start of tracking. Their input switch stays off until the
       boosted gate passes the input, and the neighbouring plates, rising from VSS, carried the plate of bit 2
       to 2.06 V at ss_cold.
     - high
     - A pfet from each plate to VIN, with its gate on ``HOLD``, conducts from the start of tracking.
     - The ``sampling`` bench's held levels, whose oxide figure showed the case.
   * - —
     - The bootstrap's bottom plate fell to −0.65 V as sampling started, because the gates took their charge
       from a capacitor whose bottom plate had just been released, and the device that starts the gate switch
       saw 2.27 V. When sampling ended, the bottom plate fell faster than the gates, which led it by up to 1.36
       times VDD.
     - high
     - The bottom plate is held at VSS for a first delay after ``SAMPLE`` rises. When ``SAMPLE`` falls, a weak
       device releases it first and the gates follow it down, and the gate pulldown and the strong hold act
       only after the first delay.
     - The ``sampling`` bench's oxide figure over the bootstrap's devices.
   * - —
     - A long-channel delay inverter driven by a sharp edge kicked its output about 0.3 V past the rails, so
       the next gate saw 1.20 times VDD.
     - low
     - The delays are minimum-length inverters, each driving a gate capacitor.
     - The ``sampling`` bench's line for the logic gates, which the row leaves out.
   * - —
     - The sampling bench's first draft jumped from the last trial to the final code in one step and tried
       code 768 after a rejected MSB, which no conversion does. The held plates rose by 0.29 V and the top plate
       reached 1.99 V at ss_cold.
     - low
     - Each conversion of the bench walks the trials that a successive approximation of its input takes.
     - ``tests/test_sampling.py``: the trials of codes 1023, 51 and 0.
   * - —
     - With ``SAMPLE`` and ``TOPS`` high since power-up, the first sample is taken with every bootstrap
       capacitor uncharged, and the first conversion can be wrong.
     - medium
     - The start-up rule in the design description, Conversion timing.
     - No bench starts from power-up.
