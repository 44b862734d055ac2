Design of the ADC core
======================

The core is a 10-bit differential charge-redistribution SAR ADC with bottom-plate sampling and conventional
switching. The P array takes the code and the N array its complement, so the differential DAC output is
VREF·(2D − 1023)/1024. VREF follows VDD at every corner, and an LSB is 2·VDD/1024 of its own corner.

Capacitor DAC
-------------

Each side holds 1024 units of cap_mim_m3_1: bits 9 to 0 hold 512 to 1 units and one terminating unit (T)
makes up the total. ``inuvar size`` picks the smallest square unit that meets the linearity yield of the
specification and 0.05 LSB rms of kT/C noise at 125 °C with the low cap corner. It fits the pair mismatch law
from its own Monte Carlo of the kit's model first, so the unit follows the kit. For ``specs/sar10.yaml`` the
unit is the kit's smallest, 2 µm square. The sizing report in ``build/sar10/report.md`` gives the fit, each
candidate and the predicted sigma of DNL and INL.

No bottom-plate net holds more than 64 units. Each group of 64 units fills two whole rows of the 32 × 32 grid
that lie symmetric about the centre, so every group and every bit has its centroid at the centre. The row
pairs are dealt out from the centre in a ruler sequence (9, 8, 9, 7, 9, 8, 9, 6, …), which spreads each bit over
the height of the array. The two central rows hold bits 5 to 0 and T, point-symmetric about the centre, with
bit 0 and T on one diagonal of the four central cells and bit 1 on the other. A side therefore has 22
bottom-plate nets.

.. list-table:: Ports of the cell ``cdac``
   :header-rows: 1

   * - Port
     - Meaning
   * - TOPP, TOPN
     - top plates of the P and N arrays
   * - BP9_0 … BP9_7, BP8_0 … BP8_3, BP7_0, BP7_1, BP6_0
     - P-side groups of 64 units of bits 9 to 6
   * - BP5 … BP0, BPT
     - P-side bits 5 to 0 and the terminating unit
   * - BN…
     - the same nets of the N side
   * - VSS
     - both plates of every dummy

``inuvar size`` draws both arrays as the xschem schematic ``cdac``, with one cap_mim_m3_1 symbol of the kit
for each unit and dummy and a label on every pin, and xschem writes its netlist in the symbol's LVS form. LVS
and the ``cdac`` bench read that netlist, and the tool stops unless it holds every unit of the plan on its nets.

The ``cdac`` bench lists every capacitor of the extracted cell at one ngspice operating point, mismatch
included, and sums the capacitance between each bottom-plate net and each top plate. Charge conservation on
both top plates then gives each transition level, and INL and DNL use an end-point fit. The DNL of code k is
the width of code k less one LSB, so a missing code shows as −1 LSB at that code. An MSB one unit short makes
the transitions into codes 511 and 512 coincide, and code 511 goes missing.

Layout
~~~~~~

``make layout`` draws one unit with the kit's cap_mim_m3_1 generator in Magic (``layout/unit.tcl``), and
``layout/cdac.py`` places it in the plan's order with klayout.db. Each side is a 34 × 34 grid at a pitch of
5.1 µm × 5.1 µm. The N side is the P side mirrored about the vertical axis, so column 0 of each side lies at
its outer edge. The cell measures 383.18 µm × 175.62 µm.

Every unit keeps its own met3 plate, which the array cell stretches in y to cover a band of met1 tracks above
and below its MIM, at most three tracks a band. A pair of via2 drops the plate onto a met2 stub, and a via1
lands the stub on its net's track. The tracks leave past the outer dummy column onto one met2 bus a net, which
carries the port label. The top plates join on a met4 grid, with a line in the gap right of every column and a
line in every gap between rows, and the grid meets a met4 spine beyond the inner dummy column. Each dummy's top
plate is tied to its own bottom plate, and a met2 ring in the outer bands of the dummy rows joins all dummies
to VSS across both sides. The pitch is set by Magic's rule that keeps a MIM 1.34 µm from unrelated met3 and by
the 0.4 µm spacing of met3 wider than 3 µm.

No met1 or met2 edge lies inside a MIM. capm.10 of the kit's rules forbids nwell, diff, tap, poly, li1 and met1
from straddling a MIM, and the same table names the metals around the MIM one level low elsewhere, so met2 is
held too. signoff's DRC decks leave this rule out, so ``make layout`` runs ``layout/check_capm.py`` on the
array.

``make layout`` also runs ``layout/check_array.py`` on every built array. It takes each MIM's bottom-plate net
from the layout's own connectivity and port labels, not from the plan, and places the units of each side on the
grid that their positions give. It fails when an active unit lacks a dummy or another unit on any of its four
sides, when the centroid of a bit of two or more units lies more than 0.25 pitch from the centre of its
side's active cells, or when bit 0 and T are not on one diagonal of the central four cells. It also fails on a
MIM whose bottom plate reaches no label and on a net that carries two labels. It does not follow the top
plates, which LVS covers.

Magic charges the fringe from a top plate onto any track that it can see, and that capacitance adds to the
weight of whichever net owns the track. The plates cover the tracks in their bands, and VSS met2 covers the
gaps between plate columns and the gaps under the met4 row lines, so that each net's coupling to its top
plate follows its unit count. In the extraction of ``signoff run`` every net couples between 1.809 fF and
1.812 fF a unit to its top plate through wiring, on top of 9.245 fF of MIM.

Measured results
~~~~~~~~~~~~~~~~

The figures below come from ``signoff run signoff/adc_core.toml`` on the extracted layout. The last row comes
from one run of ``signoff sim signoff/adc_core.toml cdac --corner ff_hot --at vdd=1.62``, the fast and hot
crossing at low supply, which CI does not repeat.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - worst DNL over the five corners, no mismatch
     - 0.0090 LSB at ss_hot
     - 0.5 LSB
   * - worst INL over the five corners, no mismatch
     - 0.0061 LSB at ss_hot
     - 1 LSB
   * - DNL and INL yield over 40 samples at tt
     - 1.0 and 1.0 (worst DNL 0.113 LSB, worst INL 0.068 LSB)
     - 0.9
   * - wiring capacitance
     - 11,819 fF
     -
   * - area
     - 67,294 µm²
     -
   * - ff, 1.62 V, 125 °C: worst DNL and INL, no mismatch and over 40 samples
     - 0.0090 and 0.0061 LSB, 0.112 and 0.068 LSB
     - 0.5 and 1 LSB

Predicted and sampled linearity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make montecarlo`` runs the ``cdac`` bench 40 times at tt with mismatch (seeds 1 to 40) on the netlist that
``signoff extract`` writes, and compares the sampled sigma of DNL and INL at the codes where the sizer predicts
each to be largest. ``tests/test_prediction.py`` holds the ratio within a factor of 1.5 either way, and the
figures are added to the sizing report. The table below comes from that run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Code
     - Predicted sigma
     - Sampled sigma
     - Ratio
   * - DNL
     - 511
     - 0.0513 LSB
     - 0.0432 LSB
     - 0.842
   * - INL
     - 510
     - 0.0257 LSB
     - 0.0214 LSB
     - 0.832

The sizer predicts from the MIM alone. The extracted array adds 1.809 fF of wiring a unit between each bottom
plate and its top plate, which carries no mismatch, so the unit's relative error falls by 9.245/11.054 = 0.836.
The test holds both ratios within 15 % of that share, which it computes from the extracted netlist.

Planted faults
~~~~~~~~~~~~~~

Each fault is a patch under ``tests/faults/`` that ``signoff run`` plants in a copy of the project, with a
``[[fault]]`` entry in ``signoff/adc_core.toml``. The layout faults build the array straight from the patched
script, because ``make`` would stop at the array check first.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Why
   * - the sizer uses 1/(WL) in place of 1/√(WL) (``area_law``)
     - ``tests/test_mismatch.py``
     - the free exponent of the fit is more than 0.1 from −0.5
   * - one unit left out of group 9_0 (``dropped_unit_lvs``)
     - ``lvs``
     - 63 units against 64 on the net is a 1/64 = 1.56 % size error, above the 1 % that LVS allows
   * - the same fault (``dropped_unit_dnl``)
     - row ``dnl``
     - bit 9 holds 511 units against 512 below it, so code 511 is missing, a DNL of −1 LSB
   * - the dummy ring left out (``dummy_ring_deleted``)
     - ``layout/check_array.py``
     - the 128 outer sides of each side's active units have no unit beside them

``tests/test_layout_faults.py`` builds the dropped unit from the same patch and checks both hand calculations
on the units that it finds in the layout.

Conversion timing
-----------------

The system gives the core a conversion start every microsecond, and that edge is the sample instant. TOPS opens
on it, SAMPLE falls 2 ns later with code 512 on the bottom plates, and the oscillator restarts, so its first
rising edge comes half a period later. The MSB trial therefore settles for half a period (38.6 ns at the fastest
allowed clock, 12.95 MHz), as every later bit does, and the ten decisions take that edge and the next nine.
SAMPLE then rises and the bottom plates track the input until the next start, at least 125 ns at the slowest
allowed clock (12.0 MHz). The input path must settle to 1/4 LSB with a time constant of at most 13.7 ns at
ss_cold with the high cap corner. No clock edge sets the sample instant, because a free-running clock would move
it by up to a period from sample to sample.

The ``adc`` bench prints ``msb_settling_lsb``, the difference between the top plates' differential voltage at
the MSB decision and its settled value. The ``power`` bench also converts inputs just below codes 256, 512 and
768, which it leaves out of its power average, and prints ``code_error_lsb``, the largest difference between a
transistor-level code and the behavioural loop's code for the same weights.

Switches
--------

The boosted gates of the input switches and the top-plate switches rise no faster than the bottom plates that
they drive, so a gate never leads its plate by more than VDD, even when the previous conversion left a plate at
the far rail. The switches are sized to settle with that ramp. The ``adc`` bench prints
``oxide_stress_ratio``, the peak voltage across any switch's gate oxide over the corner's VDD, from the start
of sampling to the end of conversion.

Comparator trim
---------------

The coarse search can reach its last code without a toggle, and the fine counter then counts away from the
offset. Only the coarse range therefore counts toward the trim range: the sizer makes the coarse range alone at
least 1.3 times the predicted 3 sigma offset at each corner, and the ``comparator_trim`` bench prints the
untrimmed offset over the coarse half-range.

Relaxation oscillator
---------------------

The trim logic counts whole oscillator periods between two starts and reads a second threshold at 90 % on the
capacitor of the second half period, so it holds the clock between 12.0 MHz and 12.95 MHz. It finds the code at
power-up and keeps stepping it as the temperature moves, because the resistor alone moves the period by about
23 % from −40 °C to 125 °C. The ``osc`` bench prints ``held_error_pct`` for a temperature ramp of 1 °C every 100
conversions from the code found at 27 °C.

ngspice drops the temperature coefficient of the body of res_xhigh_po, because the kit's combined library writes
it as an expression in its own voltage. The run of ``tests/cases/decks/res_xhigh_po_temperature.spice`` shows
it, and the oscillator's own bench must restore the coefficients of the kit's ngspice library before its figures
count.
