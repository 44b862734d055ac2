Design review
=============

This table holds every failing case found in the plan or the design, with its severity, the fix or the reason
for none, and the test or run that covers it. A case whose covering part is not built yet names its row in
``signoff/pending``. The first six cases came from a second reading of the plan and the specification. Each was
checked against the plan's own figures, and the oscillator's cases also with a short ngspice run of the kit's
resistor. The last case was found in the array's layout.

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The MSB is decided as sampling ends. At 12.95 MHz sampling took 152 ns of the 154 ns in two periods, so
       the comparator's first edge came before the bottom plates had moved to code 512, and offset and noise
       chose the MSB. The binary search cannot recover from that.
     - high
     - SAMPLE falls at the middle of period 1 with code 512 already set, so the MSB gets half a period
       (38.6 ns at the fastest clock) to settle like every other bit. Sampling then lasts 113 ns after TOPS
       opens, so the input path is sized for a time constant of at most 13.7 ns. See Conversion timing in the
       design description.
     - Row ``msb_settling`` of the ``adc`` bench and row ``conversion_codes``. Not built yet:
       ``adc_core:spec:msb_settling``.
   * - No row checks the codes of a transistor-level conversion. A slow DAC, an incomplete comparator reset or a
       wrong SAMPLE and TOPS order would still pass every row, because only the ``power`` bench closes the
       real loop and it reports power alone.
     - high
     - The ``power`` bench also converts inputs just below codes 256, 512 and 768, outside its power average,
       and prints the largest difference between each transistor-level code and the behavioural loop's.
     - Row ``conversion_codes`` (at most 1 LSB at every corner). Not built yet:
       ``adc_core:spec:conversion_codes``.
   * - A clock trimmed once at 27 °C leaves its range when the temperature moves. By the card's tc1 and tc2
       (rs near 2000 ohm per square) the timing resistor is 18 % higher at −40 °C and 22 % lower at 125 °C
       than at 27 °C, so the clock drifts to about 10.6 MHz and 16 MHz. The first misses 1 MS/s and the
       second leaves the DAC about half its settling time. The ``osc`` rows still pass because the bench picks a
       new code at each corner.
     - high
     - The oscillator must hold the code trimmed at 27 °C within −4.0 % and +3.6 % of its target from −40 °C to
       125 °C, by its own temperature compensation or by trim logic that keeps counting against a reference.
       See Relaxation oscillator in the design description.
     - Row ``held_code`` of the ``osc`` bench. Not built yet: ``osc:spec:held_code``.
   * - ngspice 45 drops the temperature coefficient of res_xhigh_po. The body resistor of the kit's model is an
       expression in its own voltage, and ngspice ignores a model's tc1 and tc2 on such a resistor. The kit's
       0.35 µm × 20 µm resistor simulates at 147.29 kΩ at −40 °C and 27 °C and 147.25 kΩ at 125 °C, while a
       plain resistor given the same tc1 moves by +16 % at −40 °C and −25 % at 125 °C against 25 °C.
       Every oscillator bench would hide case 3.
     - high
     - The oscillator's benches must put the card's temperature coefficient back on the resistor body and show
       it with a resistor-only run at −40 °C, 27 °C and 125 °C before any row of ``osc`` counts.
     - Not built yet: ``plan:osc:resistor_temperature``.
   * - The trim range counts fine reach that the search cannot use. With one coarse magnitude bit (4 LSB) and
       7.5 LSB of fine reach, a part at +5 LSB takes its only coarse step without a toggle, and the fine counter
       then counts the wrong way, leaving at least 1 LSB. With an offset sigma of 2 LSB, 4.6 % of parts lie
       beyond 4 LSB, and 30 samples hold none of them about one time in four, while ``trim_range`` prints 0.52.
     - high
     - Only the coarse range counts, at each corner, in the sizer's rule of 1.3 times the 3 sigma offset and in
       the half-range that ``comparator_trim`` prints. See Comparator trim in the design description.
     - Row ``trim_range``. Not built yet: ``adc_core:spec:trim_range``.
   * - The input switches see nearly twice the supply across their gate oxide as sampling starts. At 1.98 V,
       a bottom plate left at VSS faces a gate boosted to VIN plus VDD, up to about 3.9 V, for several time
       constants while the plate follows.
     - high
     - The boosted gates rise no faster than the bottom plates they drive, so a gate never leads its plate by
       more than VDD, and the switches are sized to settle with that ramp. See Switches in the design
       description.
     - Row ``oxide_stress`` of the ``adc`` bench (peak oxide voltage over VDD at most 1.0). Not built yet:
       ``adc_core:spec:oxide_stress``.
   * - The first array broke capm.10, which signoff's decks do not check. Its met1 tracks and guards ran under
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
       because signoff's DRC leaves the rule out.
