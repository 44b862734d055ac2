Design of the ADC core
======================

The core is a 10-bit differential charge-redistribution SAR ADC with bottom-plate sampling and conventional
switching. The P array takes the code and the N array its complement, so the differential DAC output is
VREF·(2D − 1023)/1024. For ``specs/sar10.yaml`` VREF follows VDD at every corner, and an LSB is 2·VDD/1024 of
its own corner.

Reference and LSB
-----------------

The specification gives VREF and the resolution N, and every figure in LSB, the array's, the comparator's and
the trim's included, is taken in 2·VREF/2^N at its own corner. A VREF equal to the nominal supply (1.8 V)
follows the supply, so the ADC is ratiometric. A lower VREF is held fixed at every corner. The tool refuses a
VREF above the nominal supply, and a fixed VREF above the lowest corner's supply (1.62 V). The top plates swing
up to VCM + VREF/2 during a conversion, with VCM = VDD/2, so such a VREF would take the comparator's inputs and
the top-plate switches above VDD at the 1.62 V corners.

.. list-table:: LSB at each corner
   :header-rows: 1

   * - Specification
     - tt (mV)
     - ss_cold, ss_hot (mV)
     - ff_cold, ff_hot (mV)
   * - ``specs/sar10.yaml``, 10 bits, VREF follows VDD
     - 3.5156
     - 3.1641
     - 3.8672
   * - 10 bits, VREF held at 1.2 V
     - 2.3438
     - 2.3438
     - 2.3438
   * - 8 bits, VREF follows VDD
     - 14.0625
     - 12.6562
     - 15.4688

``inuvar size`` writes ``reference.spice`` beside the netlists. It holds ``.param vref`` (``{vdd}`` when VREF
follows the supply) and ``.param bits``, and every bench takes its LSB from them as ``2*vref/2**bits``. The
tool's own runs put these lines after the supply in each deck's header, and ``signoff/adc_core.toml`` gives the
file to ``signoff`` under ``[spice] include``, so the benches that ``signoff run`` plays take the same LSB. The
sizer also records VREF and the resolution in ``comparator.json``, which the trim bench reads for its runs
outside ``signoff``.

Capacitor DAC
-------------

Each side holds 1024 units of cap_mim_m3_1: bits 9 to 0 hold 512 to 1 units and one terminating unit (T)
makes up the total. ``inuvar size`` picks the smallest square unit that meets the linearity yield of the
specification and 0.05 LSB rms of kT/C noise at ss_hot, which has the hottest die, the low cap corner and the
smallest LSB. It fits the pair mismatch law from its own Monte Carlo of the kit's model first, so the unit
follows the kit. For ``specs/sar10.yaml`` the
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

Row ``dnl`` runs the ``cdac`` bench on 40 mismatch samples of the extracted array at tt, and each sample prints
its DNL and INL at the codes where the sizer predicts the sigma of each to be largest. After ``signoff run``,
``make compare`` reads those figures from every sample that sign-off measured, compares their sigma with the
prediction and adds both to the sizing report. ``tests/after_signoff.py`` holds the ratio within a factor of 1.5
either way. The table below comes from sign-off's run at commit 9115a44, which gave the same figures as the
separate 40-run Monte Carlo of the extracted array that ran in ``make test`` before it.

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
   * - the corner reducer swaps min and max (``corner_reducer_swap``)
     - ``tests/test_corners.py``
     - each figure's worst corner is tested with its values rising and falling over the corners
   * - both halves of the comparator's input device XMIP drawn at half width (``half_width_input``)
     - ``lvs``
     - 2 µm against 4 µm once the halves are merged is a 50 % size error, fifty times the 1 % that LVS allows

``tests/test_layout_faults.py`` builds the dropped unit from the same patch and checks both hand calculations
on the units that it finds in the layout. ``tests/test_comparator_layout.py`` applies the half-width patch to a
copy of the layout script and checks the 50 % error on the widths that the patched row plan draws. The
comparator's fault entry rebuilds the device list, the device cells and the cell from the patched script.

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

The bootstraps charge their capacitors ``CB`` only while their control is low (``SAMPLE`` for the input
switches, ``TOPS`` for the top-plate switches). A core that has held ``SAMPLE`` and ``TOPS`` high since power-up
therefore takes its first sample with every bootstrap capacitor uncharged, and its first conversion can be
wrong. Discard that conversion, or hold ``SAMPLE`` and ``TOPS`` low together after power-up until the capacitors
have charged, and then let the plates track before the first start. Holding ``SAMPLE`` low alone is not
enough, because the top-plate switches stay off while ``TOPS`` is high on an uncharged capacitor, and the top
plates float.

The ``adc`` bench prints ``msb_settling_lsb``, the difference between the top plates' differential voltage at
the MSB decision and its settled value. The ``power`` bench also converts inputs just below codes 256, 512 and
768, which it leaves out of its power average, and prints ``code_error_lsb``, the largest difference between a
transistor-level code and the behavioural loop's code for the same weights.

Switches
--------

Each of the 22 bottom-plate nets of a side has a switch cell with three paths to its plate ``BP``: the input
switch ``MIN`` to VIN, an nfet whose gate is the side's boosted net ``BOOT``; ``MREF``, a pfet to VREF; and
``MGND``, an nfet to VSS. A NAND and a NOR make the two driver gates from the net's bit ``D`` and ``HOLD``, each
through two inverters, so the bit's input loads its driver with 5.3 fF. ``HOLD`` comes from the side's
bootstrap. It is low while sampling and rises only after the boosted gate has fallen, so the input path and the
driver paths never conduct together. A pfet ``MINP`` with its gate on ``HOLD`` also joins the plate to VIN
while sampling. A plate that the last conversion left above the input has its input switch off until the
boosted gate has risen past the input, and without ``MINP`` its neighbours' moves carried the plate of bit 2 to
2.06 V at ss_cold.

One bootstrap a side drives the gates of all 22 input switches. Its capacitor ``CB`` is charged to VDD between
samples. While ``SAMPLE`` is high, ``MTG`` puts its top plate on ``BOOT`` and ``MB2`` takes its bottom plate
``BODY`` to VIN, so ``BOOT`` sits at VIN plus the boost, about 0.9 VDD after the gates have shared the charge.
``BODY`` is also the body of every input switch. It follows the input while sampling and is held at VSS during
conversion, so no input switch sees more than the boost from gate to body. ``MB2`` is a long device (L = 15 µm) that
paces the bottom plate three times slower than a group of 64 units settles, so the gates rise no faster than the
plates follow. The gates are pulled down through the cascode ``MG1``, whose gate is at VDD, and ``MG2``.

Two delays of ``SAMPLE`` order the bootstrap's edges. Each delay inverter drives a gate capacitor, because a
long-channel inverter driven by a sharp edge kicked its own output about 0.3 V past the rails.

.. list-table:: Sequence of the bootstrap
   :header-rows: 1

   * - Edge
     - At once
     - After the first delay
     - After the second delay
   * - ``SAMPLE`` rises
     - ``HOLD`` falls; ``MTG`` charges ``BOOT`` from ``CB``
     - ``MB1`` releases ``BODY``, which ``MB2`` takes to VIN
     -
   * - ``SAMPLE`` falls
     - ``MB1W`` starts to pull ``BODY`` down, and ``BOOT`` follows through ``MTG``
     - ``MG2`` pulls ``BOOT`` to VSS and ``MB1`` holds ``BODY`` at VSS
     - ``HOLD`` rises and the drivers take the code

The top-plate switch ``MTOP`` joins its side's top plate to VCM. Its gate and body come from a bootstrap of
its own, the same cell with VIN on VCM and ``SAMPLE`` on ``TOPS``. Every control input of the three cells loads
its driver with at most 5.3 fF, against the plan's 10 fF.

The sizer sizes each path at ss_cold with the high cap corner, from the gm/ID tables and the array's loads, to
half of the time constant that the timing allows. The other half is left for the wiring of the switch row and
for the paced rise of the gates. The loads are the MIMs at the corner's cap and the wiring of the array's
extraction, 320 fF on a net of 64 units and 2260 fF on a top plate, which ``tests/after_signoff.py`` compares
with each sign-off's extraction within a fifth.

.. list-table:: Sizing of the paths
   :header-rows: 1

   * - Path
     - Rule at ss_cold, high cap
     - Width (µm)
   * - top-plate switch
     - on-resistance times the top plate (13.8 pF) within a quarter of 6.84 ns
     - 9.2
   * - input switch
     - on-resistance times a group of 64 units (1.04 pF) within what the top switch leaves of 6.84 ns
     - 0.42
   * - switch to VREF, switch to VSS
     - on-resistance times the group against the rest of the side within 1.74 ns, and a full step settled to
       1/4 LSB within 14.5 ns, from the table's current along the step and then the triode time constant
     - 3.55, 0.73
   * - bootstrap capacitor
     - boost of 0.9 over the largest gate load (66 fF) at the low cap corner
     - 18.2 × 18.2

A size above 50 µm, or a pacing device longer than 16 µm, stops the sizer with the path and the corner. The
sizing report lists every device and, at each corner, the loads, the resistances and the predicted time
constants. The predicted step of one driver at tt is held by ``tests/test_switches.py`` to a simulation of the
sized cell within 20 %. In the last run it read 1.95 ns against 1.91 ns to 63 % for the path to VREF, and
3.23 ns against 3.37 ns for the path to VSS.

The switch cell, the bootstrap and the top-plate switch are drawn as xschem sheets in ``schematics/``, each with
a symbol whose pins follow the cell's ports. The sheets and symbols are generated by ``schematics/draw.py``,
which stops when a pin is off its device's net, two nets are joined or a wire end touches nothing. To change a
sheet, you edit the script and run ``PYTHONPATH=. python3 schematics/draw.py``. The sizes on the committed sheets
are placeholders. ``inuvar.switches.write_schematics`` copies each sheet into the folder it is given, with the
sizes of its devices written in, and has xschem netlist the copy. It stops, naming the sheet and the instance,
when a sheet lacks a device, holds an instance that is neither a device nor a sub-cell of the cell, puts a device
on the symbol of another kind, or has port pins other than the cell's ports.

The top-plate switch instantiates the bootstrap (instance ``XB``), so the bootstrap is written first and the
top-plate switch's sheet uses the sized copy beside it. ``top_switch.spice`` therefore defines ``bootstrap``
as well as ``top_switch``. A bench that uses the top-plate switch includes ``top_switch.spice`` alone, and its
input switches' bootstrap takes the same subcircuit, because adding ``bootstrap.spice`` would define
``bootstrap`` twice.

Sampling bench
~~~~~~~~~~~~~~

``benches/sampling.py`` is the command bench ``sampling``. At each corner it runs one transient of the extracted
array (cell ``cdac``) with the switches' schematic netlists: a switch cell on each of the 44 bottom-plate nets, a
bootstrap a side and a top-plate switch a side, all whole, with ideal sources for the input, ``SAMPLE``, ``TOPS``
and the code. Each conversion of the transient follows the conversion timing: ``TOPS`` closes at the end of the last
conversion, ``SAMPLE`` rises 3 ns later, and after 113.8 ns of tracking ``TOPS`` opens and ``SAMPLE`` falls 2 ns
after it with code 512. The second trial follows 150 ns after ``SAMPLE`` falls, where the held levels are read after
100 ns instead, and the remaining trials of a successive approximation of the input lead to the input's own code, 20
ns apart. The top plates' difference is read half a period of 12.95 MHz after the start edge, 29 ns after the second
trial's code changes, and just before each change, where it has settled.

.. list-table:: Conversions of the sampling bench
   :header-rows: 1

   * - Conversion
     - Input, of full scale
     - Plates at the start
     - Read
   * - ``up``
     - +1
     - code 0: the P plates at VSS face VINP at VDD, the N plates at VREF face VINN at VSS
     - the MSB trial, the step to code 768 after a kept MSB
   * - ``up_settled``
     - +1
     - code 1023, already at the input
     - the settled value of code 512
   * - ``down``
     - −1
     - code 1023, the reverse of ``up``
     - the MSB trial, the step to code 256 after a rejected MSB
   * - ``down_settled``
     - −1
     - code 0, already at the input
     - the settled value of code 512
   * - ``hold`` at nine levels
     - −0.9 to +0.9 in steps of 0.225
     - the code of the level before
     - the settled value of code 512

The bench reduces the readings to its figures in LSB of the input, each top-plate difference divided by the gain
of the top plates, which it takes from the two quarter-scale steps against VREF/2. A step that moves the top
plates by less than half its ideal size, or held values that do not follow the input, stop the bench.

.. list-table:: Figures of the sampling bench
   :header-rows: 1

   * - Figure
     - Row
     - What it is
   * - ``settling_lsb``
     - ``input_settling``
     - the larger difference of ``up`` and ``down`` from their settled conversions, at code 512
   * - ``dac_settling_lsb``
     - ``dac_settling``
     - the largest error of the MSB trials and of the second trials 29 ns after their code changed
   * - ``msb_settling_lsb``
     - ``msb_settling``
     - the MSB trials' error alone, until the ``adc`` bench exists
   * - ``hold_error_lsb``
     - ``hold_error``
     - the largest difference of the nine held values from their straight line
   * - ``oxide_stress_ratio``
     - ``oxide_stress``
     - the largest gate-to-source, gate-to-drain or gate-to-body voltage of a switch over VDD, from the first
       rise of ``SAMPLE`` to the end: the three paths of each switch cell, the top-plate switches and the
       bootstraps' devices but their logic gates, whose largest figure the bench prints on its own line

The figures below are from runs of the bench at each corner outside CI at dfe1db0, on the xschem netlists of the
sized cells and the array's extraction that ``signoff extract`` writes, the same netlists that sign-off gives the
bench. The sign-off run of CI at f8764d5 printed the same figures to every digit. Every row but ``oxide_stress`` is
met at every corner with a margin of at least five times, and the largest figure, 0.044 LSB of hold error at ff_hot,
is the only one well above what the solver sets.

.. list-table:: Sampling bench at each corner, outside CI at dfe1db0 and in CI at f8764d5
   :header-rows: 1

   * - Corner
     - ``settling_lsb``
     - ``dac_settling_lsb``
     - ``msb_settling_lsb``
     - ``hold_error_lsb``
     - ``oxide_stress_ratio``
     - Lead of the gates
   * - tt
     - 0.004
     - 0.005
     - 0.002
     - 0.008
     - 1.177
     - 0.963
   * - ss_cold
     - 0.002
     - 0.004
     - 0.001
     - 0.005
     - 1.140
     - 0.963
   * - ss_hot
     - 0.007
     - 0.006
     - 0.002
     - 0.008
     - 1.176
     - 0.952
   * - ff_cold
     - 0.008
     - 0.007
     - 0.001
     - 0.008
     - 1.183
     - 0.960
   * - ff_hot
     - 0.002
     - 0.008
     - 0.008
     - 0.044
     - 1.187
     - 0.928
   * - limit
     - 0.25
     - 0.25
     - 0.25
     - 0.25
     - 1.0
     -

The ``oxide_stress`` row is missed at every corner by the plates that are held while the top plate of their side
steps. A plate held at VREF, which equals VDD, is kicked above VDD when the top plate rises, and one held at VSS
below it when the top plate falls, until its driver brings it back. The worst case is the second trial after a
rejected MSB, where a quarter of the side's units step at once. At ff_hot the plate of the N side's group 7_1
reached 2.35 V 1339 ns into the run, across the oxide of its driver to VREF, whose gate is at VSS. The kick is set
by the ratio of the holding driver's time constant to the time in which the top plate steps, and both come from the
same driver, so a wider driver does not reduce it. Three attempts were run at ss_cold and ff_hot outside CI at
dfe1db0, with ``benches/sampling.py --sized`` on cells written from the same templates with other
sizes. They gave 1.140 and 1.187 with the sized drivers, 1.133 and 1.180 with both drivers twice as wide, and 1.394
and 1.333 or 1.578 and 1.383 with the last inverter before each driver gate 1 µm or 3 µm long, which slows the
stepping drivers. The boosted gates no longer set the figure: the plates' bounce does. The bench prints the largest
lead of a boosted gate over its plates and its input while ``HOLD`` is low, which the pacing of the bootstrap
bounds. It is the last column of the table, in VDD, each at the first sample over the N side's terminating unit. The
bench also prints the largest figure of the logic gates on a line of its own, 1.126 to 1.163 of VDD in the same
runs, from the kicks of the inverters before the driver gates.

The bench was also run once outside CI at ff, 1.62 V and 125 °C, the fast and hot crossing at low supply, with
the command below at dfe1db0. It read 0.0001 LSB of settling, 0.005 LSB of DAC settling, 0.018 LSB of hold error,
a lead of the gates of 0.953 and an oxide ratio of 1.172, from the same kick of group 7_1, in 252 s of one core
on a shared machine.

.. code-block:: sh

   signoff extract signoff/adc_core.toml cdac
   PYTHONPATH=. python3 benches/sampling.py --corner ff_hot --vdd 1.62 --temp 125 --netlist build/extracted/cdac.spice

The transient takes 1 ns as its largest step. Without a cap the solver's points lay nanoseconds apart on the
settling plates. In runs at tt outside CI at d52530e (dfe1db0 for the 2 ns cap), against a cap of 0.2 ns, the
uncapped run read 0.021 LSB more hold error, 0.010 LSB more DAC settling and 0.003 LSB more input settling, and a
cap of 1 ns read within 0.006 LSB of it on every figure. A cap of 2 ns read 0.015 LSB more DAC settling. The four
figures in LSB of the 0.2 ns run were 0.0001, 0.0005, 0.0001 and 0.0022, so the figures of the 1 ns cap are set by
the solver. All oxide figures agreed within 0.0003. The cap takes the transient from 5,100 to 5,500 time points to
9,300 to 9,900, and in CI at f8764d5 a corner took 300 s to 395 s of one core, 28.7 core-minutes for the five, where
the uncapped bench had taken 13.0 at eb8b586. At tt alone a run took 221 s with the 2 ns cap, and 648 s with the 0.2
ns cap on a shared machine. The transient holds the 1,114 transistors of the switches, the array and its wiring.

Comparator
----------

The comparator is a StrongARM latch with an NMOS input pair. While CLK is low, four PMOS switches hold the
integration nodes P and Q and the latch outputs X and Y at VDD. When CLK rises, the tail conducts and the input
pair discharges P and Q at rates set by INP and INN. Once P and Q have fallen far enough, the NMOS latch pair
conducts and X and Y follow, and the cross-coupled PMOS pair then regenerates the difference to the rails. An
inverter on each latch output drives OUTP or OUTN. VALID is the exclusive or of the two outputs, made from three
NANDs and a buffer on each output, so it rises only once one output is high and the other low. Two inverters
buffer CLK inside the cell. The clock's driver sees 1.8 fF on the schematic and 12.9 fF on the extracted cell
(see Extracted figures), and you must size it for the extracted load. Each input device has its own body
terminal, because the pair sits in an isolated p-well inside a deep n-well for the body trim. The trim's ladder
drives both bodies (see Comparator trim), and the ``comparator`` bench holds every trim code at zero, which
puts both on the ladder's middle tap at 0.1 V. The logic and
the reset switches use L = 0.18 µm, since a 0.15 µm pfet leaks about 0.4 µA for every 2 µm of width at ff_hot.

.. list-table:: Ports of the cell ``comparator``
   :header-rows: 1

   * - Port
     - Meaning
   * - VDD, VSS
     - supply
   * - CLK
     - high to evaluate, low to reset
   * - INP, INN
     - inputs, at VCM = VDD/2 in common mode
   * - OUTP, OUTN
     - decision, OUTP high when INP is above INN, both low during reset
   * - VALID
     - high once one output is high and the other low
   * - CSIGN, CMAG0, CMAG1, FDIR, FINE0 to FINE3
     - trim codes, see Comparator trim

Sizing
~~~~~~

``inuvar size`` sweeps nfet_01v8 and pfet_01v8 at every corner into gm/ID tables under
``build/sar10/gmid/``, one ngspice deck a device and corner, for a single finger 1 µm wide. The tables cover L
from 0.15 µm to 4 µm for the nfet, for the long auxiliary units of the trim, and to 1 µm for the pfet, VGS from
0 to VDD, VDS from 10 mV to VDD and VSB from −0.2 V to 0.4 V for the nfet, so the input pair can be looked up
with its body above its source. The drain current is the channel's, because a
forward-biased body adds the drain junction's current at the terminal. The kit's models are binned in L, and
the current jumps by up to 26 % across a bin edge at the ss and ff corners, so the sweep samples both sides of
every edge and never interpolates across one. A look-up outside the table stops the tool with the axis, the
value and the table's range.

Every figure is taken at mid-integration, when P and Q have fallen by 0.15·VDD of the 0.3·VDD that ends
integration, with the inputs at VCM and the tail carrying both input currents. The sizer then picks, in turn:

#. the input pair, in fingers of 1 µm at L = 0.5 µm, for an offset sigma of at most 2 LSB at every corner. The
   offset combines the pair's threshold mismatch from the kit's card with the NMOS latch pair's over the
   integration gain (gm/ID)·0.3·VDD. The PMOS pair conducts only once the outputs have parted. A
   simulation of the cell before its clock buffer and VALID logic were changed shifted each latch device's
   threshold by 10 mV, and the PMOS shifts moved the offset by less than the run's 0.2 mV resolution, so their
   mismatch is left out. The same run moved the offset by 1.0 mV for 10 mV on an NMOS latch device at tt,
   where the integration gain gives 2.6 mV, so the latch term is conservative;
#. the tail, with the fewest fingers that hold the tail node to 50 mV at every corner;
#. the integration capacitors, nfet gates of L = 1 µm on P and Q, with the fewest fingers that hold the
   predicted noise to the specification's allowance at every corner, in that corner's LSB (0.2 LSB for
   ``specs/sar10.yaml``, the SNDR budget's figure at the worst corner). The specification reader refuses an
   allowance above the row's 0.3 LSB. The trim's devices load P and Q too, so the capacitors are sized again for
   each trim candidate before it is simulated (see Comparator trim).

The predicted noise is σ² = 4kTγ/(gm·Tint), with Tint the time for the input current to discharge P by
0.3·VDD. The noise factor γ of the input device comes from an ngspice ``.noise`` run of one finger at the
mid-integration bias of each corner. The kit's model gives γ between 1.9 and 2.2, well above the long-channel
2/3, and the prediction would be 1.5 times too low with γ = 1. The decision time is the fall of P and X to the
latch thresholds, then regeneration from the input's share of that fall, then the clock buffer, the output
inverter into 10 fF, its buffer and two levels of NAND.

For ``specs/sar10.yaml`` the sizer picks 4 input fingers, a tail of 5 fingers at L = 0.15 µm, latch pairs of 2
fingers at L = 0.25 µm and integration capacitors of 3 fingers. The sizing report lists every device.

The same allowance in another LSB gives another comparator. ``tests/test_reference.py`` sizes two specifications
of ``tests/cases/specs/`` with the gm/ID tables of ``specs/sar10.yaml``, and the figures below come from that
test, whose runs repeat them, since every deck has a fixed seed. Noise is predicted at tt, and simulated with the
bench at tt for the 1.2 V case.

.. list-table::
   :header-rows: 1

   * - Specification
     - LSB at tt (mV)
     - Input fingers
     - Integration capacitors
     - Noise at tt, predicted and simulated (LSB)
   * - ``specs/sar10.yaml``, VREF follows VDD
     - 3.5156
     - 4
     - 3 fingers, 32.8 fF
     - 0.149, 0.140
   * - ``vref_1v2.yaml``, VREF held at 1.2 V
     - 2.3438
     - 10
     - 16 fingers, 143.7 fF
     - 0.107, 0.112
   * - ``resolution_8.yaml``, 8 bits
     - 14.0625
     - 2
     - none
     - 0.111, not simulated

At 8 bits the sizer finds no trim, so ``inuvar size`` stops there (see Comparator trim).

The bench
~~~~~~~~~

``benches/comparator.spice`` is a plain ngspice deck that ``signoff`` runs on the schematic until the layout
exists. The clock is high for 72.2 ns and low for 5 ns, as at the fastest allowed clock, with 10 fF on each
output. Every trim code is held at zero for the first case, so both bodies sit on the ladder's middle tap. The transient's largest
step is 50 ps: with 100 ps a 0.5 LSB input was decided the wrong way at ff_cold. A run at ff_cold with steps of
20 ps gave the same noise, Tint and decision time within 0.1 %, and ``small_ns`` 1.4 % longer. The deck starts
every ladder tap near 0.1 V (``.nodeset``) and puts 1 TΩ on every node, for the reasons given under Comparator
trim. The input takes −0.5, +0.5, +0.5, −0.5 and −0.5 LSB in the first five periods, so each timed decision
follows one of each sign, and then ±0.001 LSB, where the latch is slow to part its outputs.

* Tint runs from the buffered clock's edge in the first period until the common mode of P and Q has fallen by
  0.3·VDD.
* ``decision_ns`` is the longest of the four decisions at 0.5 LSB, each timed from the clock edge to VALID.
  Every decision at 0.5 LSB must have the right sign, and at every decision both outputs must sit beyond 0.3
  and 0.7 of the supply as VALID rises. Otherwise the deck prints an error, which voids the run, and no figure.
  A reset held to 0.6 ns at tt left the latch holding the last decision and was refused. An input of 1e-7 LSB
  was refused too, because VALID rose before the outputs had parted, but the cell with its trim trips at
  +0.0035 LSB at code zero, so that input no longer holds the latch at balance. The unit tests now run the
  bench's checks on a behavioural stand-in of the cell (``tests/cases/netlists/comparator_standin.spice``),
  whose noise, trip points and memory follow from its elements by hand calculation, and whose latch needs
  about 1 ns to reset and balances at 1e-7 LSB, so both refusals have a case again, on the stand-in.
* ``noise_lsb`` comes from ``.noise`` on the static case of mid-integration. The clock is held high, the inputs
  sit at VCM, and P, Q, X and Y are held at their voltages at Tint/2 in the transient, each through a noiseless
  1 Ω resistor that is open (1 TΩ) during the transient. The same hold divides the input's signal and every
  noise current on those nodes, so the input-referred noise does not depend on it. The input-referred noise is
  integrated over six decades that end exactly at 1/(2·Tint), from about 1 kHz, and divided by the corner's
  LSB from ``reference.spice``.
* The deck also prints the energy of one period from the supply and the clock (``energy_pj``) and the clock's
  load (``clock_ff``).
* ``memory_lsb`` is the largest shift of the trip point with the history of the decisions, for row ``memory``.
  With the fine count at 15 in each direction, the deck first finds the trip point of one decision from rest,
  to 0.023 LSB. It then places the input 4 LSB above that point for eight periods, so the comparator decides
  high eight times, and bisects the input of the ninth decision over ±0.5 LSB about the point from rest to
  0.008 LSB. The same follows with the input 4 LSB below, and the difference of the two trip points is the
  memory of that direction. The second history's bisection starts over ±0.125 LSB about the first one's point,
  on the same grid of 1/128 LSB, so it takes five transients instead of seven and finds the same point. A trip
  point at an end of that bracket, a memory above about 0.11 LSB, sends it back to the bracket of ±0.5 LSB. The eighth decision of every history is checked for its sign, and a decision that
  does not resolve within the clock's high phase, as in a conversion, or a trip point at an end of its bracket,
  stops the run with an error. Every history is a
  transient of nine periods with steps of up to 2 ns and ``trtol=1``. With 1 ns steps at the default truncation
  error the two histories' trip points were 0.39 LSB apart at tt, a memory that the circuit does not have,
  while 200 ps and 100 ps steps gave the same points within 0.002 LSB as the settings chosen. The memory case
  takes about three minutes a corner on the schematic and four on the extracted cell, so ``inuvar size`` runs
  the bench without it and ``signoff run`` runs it whole. On the schematic at tt and ss_cold, and in sign-off's
  run at commit 9115a44 at every corner of the extracted cell, the narrower second bracket gave the same trip
  points as the former search, with 47 transients a corner instead of 51.

The bench instantiates the cell with its coarse code held at zero and the four fine bits tied together. The
coarse code's width is the sizer's choice, so ``inuvar size`` writes the bench's instance line for the cell's
ports when it runs the bench, and a test holds the committed line to the one that the sizer writes for
``specs/sar10.yaml``, which ``signoff`` runs.

Results
~~~~~~~

The predicted figures come from ``inuvar size``, and the simulated ones from its run of the bench on the
schematic at each corner, which ``signoff run`` repeats with the same figures. The fast and hot crossing at low
supply was run once with ``signoff sim signoff/adc_core.toml comparator --schematic --corner ff_hot --at
vdd=1.62`` on the cell before its trim, which gave Tint 0.468 ns, 0.185 LSB of noise, 1.65 ns of decision time
and 0.37 pJ. Comparator layout gives the same run on the extracted cell with its trim.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tint predicted, simulated (ns)
     - Noise predicted, simulated (LSB)
     - Decision predicted, simulated (ns)
     - Offset sigma predicted (LSB)
     - Energy a decision (pJ)
   * - tt
     - 0.273, 0.367
     - 0.149, 0.140
     - 1.16, 1.38
     - 1.36
     - 0.62
   * - ss_cold
     - 0.808, 0.931
     - 0.107, 0.114
     - 3.90, 3.19
     - 1.34
     - 0.46
   * - ss_hot
     - 0.522, 0.669
     - 0.190, 0.178
     - 2.08, 2.36
     - 1.48
     - 0.54
   * - ff_cold
     - 0.148, 0.204
     - 0.124, 0.114
     - 0.65, 0.82
     - 1.27
     - 0.73
   * - ff_hot
     - 0.167, 0.236
     - 0.191, 0.169
     - 0.60, 0.93
     - 1.43
     - 0.86

The worst noise is 0.178 LSB at ss_hot against the row's 0.3 LSB, and the worst decision time 3.19 ns at
ss_cold against 40 ns. At ss_cold the input pair is in weak inversion with the tail node below the table's
10 mV, so the predicted decision time is 1.2 times the simulated one. The energy of a period holds the trim
ladder's static current, 0.24 pJ at ff_hot (1.55 µA from 1.98 V for 77.2 ns). Without it eleven decisions take
6.8 pJ a conversion at ff_hot, above the budget's 6 pJ, most of it in charging the integration capacitors and the
trim devices on P and Q. The static case of the noise bench is pessimistic, because the latch keeps integrating
after the 0.3·VDD drop that ends Tint, so the capacitors could be smaller.

Checks of the predictions
~~~~~~~~~~~~~~~~~~~~~~~~~

* ``tests/test_comparator.py`` holds the predicted noise at tt within a factor of 1.5 of the bench's, and prints
  the ratio at every corner. It also checks that one capacitor finger fewer misses the noise target, that two
  input fingers fewer miss the offset target, and that an allowance of 0.01 LSB stops the sizer. Its class
  CapacitorStep plays the step that chooses the integration capacitors on gm/ID tables in
  ``tests/cases/gmid/capacitor_step/``, cropped from the sweeps of ``specs/sar10.yaml`` by
  ``tests/cases/gmid/crop.py`` to the points that the step reads, with the core of ``specs/sar10.yaml`` before its
  trim and fixed noise factors, so no simulation runs. For 0.2 LSB with VREF following the supply it takes 4
  fingers, and for 0.25 LSB with VREF held at 1.3 V 5 fingers, with every corner at or below the allowance
  (at most 0.180 LSB at ss_hot and 0.245 LSB at ff_hot), and one finger fewer misses at ss_hot or ff_hot while
  tt still passes.
* The predicted offset sigma at tt is held within a factor of 1.5 of the untrimmed offsets of the trim bench's
  30 mismatch samples of row ``residual_offset``, each found by bisection to 0.02 LSB. On the extracted cell,
  sign-off's run at commit 9115a44 gave 1.158 LSB against 1.359 LSB predicted. The schematic's own 30 samples,
  which ``make test`` trimmed until every Monte Carlo moved into ``signoff run``, gave 1.093 LSB in CI at commit
  0deaa97, with the units of the 4 LSB coarse step outside the input wells (1.174 LSB at commit dbe167f, with
  the earlier trim). Before the trim existed, 40 samples found by clocking the comparator while its input
  ramped through ±6 LSB gave 1.154 LSB. That test was dropped with the trim, because on the cell with its
  ladder it took 26 core-minutes, a quarter of the CI budget, for the figure that the trim bench now gives.
* The threshold sigma that the sizer reads from the kit's card is checked against a hand calculation and against
  200 mismatch draws of one device in ngspice: 6.78 mV sampled against 7.15 mV predicted for an nfet of 1 µm by
  0.5 µm, and 11.13 mV against 11.71 mV for a pfet of 1 µm by 0.25 µm.
* The bench's ``clock_ff`` and ``energy_pj`` were compared once with hand figures at tt, on the cell before its
  trim. The first clock inverter's gates cover 0.227 µm² at about 8.3 fF/µm², 1.9 fF against 1.81 fF simulated.
  A decision recharges P and Q from near VSS (2 × 37.4 fF), one latch output (about 13 fF), one output with its
  load (about 12 fF), the internal clock's load (about 17 fF) and about 6 fF of logic, roughly 221 fC from 1.8 V
  or 0.40 pJ, against 0.43 pJ simulated. With the trim the bench gives 1.78 fF and 0.70 pJ, of which the
  ladder's static current is 0.17 pJ. The rest was not worked again by hand, because the trim spreads its
  capacitance over many small nodes, which a hand sum would only guess.
* ``tests/test_gmid.py`` compares table points on the grid, between grid points, with the body above the
  source and at random with ngspice operating points of one device loaded from the kit's whole library.
* Transient benches take the comparator's noise as a Gaussian ``trrandom`` source in series with the input,
  with its rms from the ``.noise`` result at the corner and one new value a clock period, held for the whole
  period. ngspice's ``trnoise`` was tried first, but it draws new values on every run whatever the seed, and
  its first few thousand values are flatter than a Gaussian (0.44 to 0.47 of them within ±0.6745 sigma
  instead of 0.50). A test builds an ideal comparator, sets its input at ±0.6745 sigma, counts the decisions
  over 2,000 periods and finds sigma from their quartiles: 0.481 mV against 0.489 mV. A second test runs the
  source twice with one seed and requires the same decisions.

Worst corners
~~~~~~~~~~~~~

``inuvar/corners.py`` reduces the figures of the five corners to the worst case of each, the least for a lower
limit and the greatest for an upper one, and names the corner. A missing corner or figure, an unknown corner
and a value that is not a finite number stop it. The sizing report's table of worst corners comes from it.

Comparator trim
---------------

The comparator's offset is trimmed in two steps, as in Section III.A of the reference paper. The coarse step is a
weight balance. Binary-weighted auxiliary input devices beside the input pair are switched at their sources onto
the tail, on the left (gate on INP, drain on P) when CSIGN is high or on the right otherwise, by a sign and
magnitude code. The fine step moves the bodies of the two input devices, each in its own isolated p-well, along
a res_xhigh_po ladder: FDIR high takes BODYP up the ladder and BODYN down by the fine count, and FDIR low does
the opposite. A positive code of either kind moves the trip point negative, so the comparator favours OUTP.

.. list-table:: Trim ports of the cell ``comparator``
   :header-rows: 1

   * - Port
     - Meaning
   * - CSIGN
     - coarse sign, high to add the enabled units to the INP side
   * - CMAG0, CMAG1
     - coarse magnitude, LSB first, 1 and 2 units
   * - FDIR
     - fine direction, high to take BODYP up and BODYN down
   * - FINE0 to FINE3
     - fine count, LSB first, 0 to 15 ladder steps

The width of the coarse magnitude is the sizer's choice, so the ports follow it. Each unit is an nfet of
0.62 µm by 1 µm with its own source switch (0.62 µm at L = 0.15 µm) to the tail. The units sit in the substrate
with their bodies at VSS, outside the input devices' p-wells, so a unit's drain does not kick an input device's
body when it falls. A disabled unit's source is held at its own drain by a pfet of 0.42 µm at L = 0.18 µm. A
floating source was tried first, but it charges through the unit from the input during evaluation, which put
8.4 µA into Q at tt and moved the trip point the wrong way. Every device of a bit, the park switch included,
scales with the bit's units. The capacitance that a bit takes off its side is then binary-weighted like its
current, and the coarse steps stay monotonic. A local NOR for each side and bit decodes the sign and magnitude.

The ladder runs from VDD through 16 resistors of 1.41 µm by 58 µm to the top tap, 30 equal segments between
31 taps, and one resistor to VSS, about 1.5 MΩ in all. Every resistor is 1.41 µm wide, where sign-off's models
and the kit's own ngspice library agree within 4 % at 27 °C. The middle tap sits at 0.1 V at 1.8 V and the taps
span 47 mV to 152 mV. When VREF follows the supply, the taps and the LSB both follow VDD, so the fine step in LSB
depends only on the body effect of the input device. With a fixed VREF the fine step in LSB grows with the
supply, and it is largest at the 1.98 V corners. Two trees of nfet switches take the tap above and the tap
below the middle for the fine count, and four switches send one to each body. Each body is decoupled to VSS by
a MIM capacitor 22 µm square, about 1 pF, which holds it against the kicks of the tail node, since a tap has up
to 100 kΩ behind it. The decoupling goes to VSS, the input devices' source side, so a body follows neither VDD
nor the last decision.

Sizing
~~~~~~

The sizer first sets the tap step for a fine step of 0.47 LSB at the corner where the body moves the trip point
most, from gmbs/gm of the input device in the tables (ss_cold for ``specs/sar10.yaml``). The ladder's mismatch
(2 % a step for ``specs/sar10.yaml``) then keeps the fine step at or below 0.5 LSB at +3 sigma. A smaller tap
step has shorter segments and more mismatch, so where the fine step at +3 sigma would pass 0.5 LSB the sizer
shortens the tap step until it does not (2.28 mV against 2.31 mV for a VREF held at 1.2 V). A coarse LSB asks
for more tap step than the ladder holds, so the step is capped at 4.85 mV, where the top tap comes within 5 % of
0.2 V at 1.98 V, and the fine step then falls below its target.

The coarse step aims at the specification's 4 LSB at tt, taken as the mean step over the whole code. The sizer
tries one to four magnitude bits and, for each, units of L = 1, 1.5, 2, 3 and 4 µm, shortest first. It sets
each candidate's width from the tables for the aimed step at tt, and takes the first candidate that meets every
limit at all five corners. The limits are:

* the coarse range alone, at −3 sigma of the units' current mismatch, is at least 1.3 times the predicted 3 sigma
  offset of the corner;
* every coarse step at +3 sigma of the mismatch of the bits that it switches is below 7 LSB;
* 1.25 times the largest distance that the search counts on the fine code is within the fine reach of 15 steps
  at −3 sigma of the ladder's mismatch. The search turns after eight fine steps (see Search and bench), so the
  distance is the larger of eight fine steps at +3 sigma and the largest coarse step less eight fine steps at
  −3 sigma;
* the coarse steps are monotonic, the fine step at +3 sigma is at most 0.5 LSB, every tap lies between 0 V and
  0.2 V, and the ladder draws at most 2 µA, both in sign-off's simulation of the cell and in a simulation of the
  ladder alone on the kit's ngspice library. That library keeps res_xhigh_po's temperature coefficients, which
  sign-off's models drop, and the sizer runs it with the kit's generic model and with its fixed 1.41 µm model and
  takes the larger current.

The tables hold fingers 1 µm wide, and the kit bins the model of a narrow device apart, so the predicted steps
can be 15 % off. A candidate that the tables accept therefore has its levels simulated without mismatch at tt,
and its width is scaled by the aimed step over the simulated mean until the two agree within 3 %. It is then
simulated at every corner, the trip point being found at every coarse magnitude and at the full fine count, and
the simulated steps decide. Each comparison of that simulation may take four decision times of the candidate,
predicted with its own devices on P and Q, and the integration capacitors sized again for them. Where no
candidate meets every limit at 4 LSB, the sizer stops and names the check that limited the nearest candidate: one
simulated at every corner before one that failed its simulation at tt, before one that the tables turned down,
and among those the one with the fewest faults, then the first tried. It tries no smaller step, because that would
not be the trim that the specification describes, and a search down to 1.5 LSB in steps of 0.25 LSB ran for more
than 50 minutes on two cores at 8 bits with VREF held at 1.2 V before it stopped (design review, trim below the
specification's step).

At 8 bits no candidate meets the limits, and ``inuvar size`` stops there. The capped ladder gives a fine step of
about 0.15 LSB and a reach of about 2.2 LSB, and at 4 LSB the tables turn every candidate down, because the fine
search would count more than 1/1.25 of that reach. ``inuvar size tests/cases/specs/resolution_8.yaml``, held to
two cores, stopped after 39 s with: no trim steps by the specification's 4 LSB coarse step at tt: of 20
candidates, the nearest, 1 magnitude bit of units 0.97 um by 1.5 um, judged by the tables, failed tt: the search
counts up to 3.11 LSB of fine steps, more than 1/1.25 of the fine reach of 2.20 LSB, and 3 more. With VREF held at
1.2 V (``resolution_8_vref_1v2.yaml``) it stopped after 40 s, the nearest candidate being two bits of
1.66 µm by 3 µm units, whose search at ss_hot counts 2.58 LSB against a reach of 2.92 LSB. Before the sizer kept
to 4 LSB it went on down to 1.5 LSB, where units 3 µm and 4 µm long, which the two-finger input pair cannot
balance linearly, gave coarse levels that were not monotonic.
The case stays in ``tests/test_reference.py`` as a listed miss and in ``signoff/pending``.
The report lists every candidate with its first fault and gives the predicted and simulated steps, the range,
the search distance and the ladder on both libraries at each corner.

Search and bench
~~~~~~~~~~~~~~~~

The search follows Fig. 4 of the reference with the inputs shorted. The coarse code steps against the sign that
the comparator reports until the output toggles. The fine counter then counts up from zero in the other
direction until the output toggles back. A 4 LSB step at tt grows to about 5.3 LSB at ff_hot and more with
mismatch, where 15 fine steps counted from one end fall short of it with margin. When the count reaches 8 without
a toggle, the coarse code therefore steps back by one and the count starts again from zero the other way, so a
coarse step of up to 16 fine steps needs no more than 8 of them. Of the last two fine codes the one that leaves
the smaller offset is kept. On silicon each decision is the majority of 15 comparisons and the last choice takes
the code whose share of ones over 64 comparisons is nearer one half. A part whose offset lies beyond the coarse
range is left untrimmed and reported so. ``inuvar/calibration.py`` models the search with the comparator's
noise, and its Monte Carlo of 2,000 parts with 0.15 LSB of noise and a 5 % spread of the fine steps puts every
part within 0.266 LSB.

The ``comparator_trim`` bench (``benches/comparator_trim.py``) plays the search on one mismatch sample in one
ngspice run. Codes change with ``alterparam`` and ``reset``, which keeps the sample's mismatch, and the input
moves with ``alter``. Each comparison starts from rest and stops when VALID rises, and a comparison in which
VALID has not risen within the clock's high phase at the fastest clock of the trim window (72.2 ns) fails the
run, as it would fail a conversion. The largest time step is the one that a run of four of the corner's decision
times would take by default, so the trip points of the schematic did not move when the limit was lengthened from
four decision times, which the extracted cell, about three times slower, overran. The bench bisects the input to
0.02 LSB to find the untrimmed offset, the trip point at the full coarse code on the side that the search needs,
at the code where the coarse search toggled and at the code before it, and at the last two fine codes. It prints
``offset_lsb``, ``half_range_lsb`` (the coarse range alone), ``offset_over_range`` and ``residual_lsb`` in the
corner's LSB, and beside them the codes, whether the search stepped back (``stepped_back``), the measured
levels and fine step, the cell's supply current at rest (``static_ua``, the ladder and leakage) and the end taps.
A 1 TΩ shunt on every node (``.option rshunt``) keeps the first Newton step of an operating point from a singular
matrix, which the ladder's behavioural resistors cause at ff_cold with FDIR high. Every tap starts from its
design voltage (``.nodeset``), because the resistors' voltage coefficient turns their resistance negative at
some ten volts: without it one operating point of a mismatch sample put a tap at 66 V, and that comparison went
the wrong way. A comparison runs with steps of at most 200 ps. At ff_cold that moved trip points by up to
0.05 LSB against steps of 20 ps, so the fast corners take a tighter truncation error (``trtol=1``), which
matched the 20 ps run. At tt and ss_hot the 200 ps steps agreed with 20 ps within 0.02 LSB without it.

Results
~~~~~~~

For ``specs/sar10.yaml`` the sizer takes two magnitude bits on units of 0.62 µm by 1 µm, after the tables turn
down every code of one bit for its range. The units' width came from the tables at 0.58 µm and was corrected
once at tt, to a mean step of 3.94 LSB. The steps below come from the sizer's simulation without mismatch, and
the ladder's current from sign-off's simulation of the cell and from the kit's own library.

.. list-table::
   :header-rows: 1

   * - Corner
     - Coarse steps simulated (LSB)
     - Largest step at +3 sigma (LSB)
     - Coarse range at −3 sigma, needed (LSB)
     - Fine step predicted, simulated (LSB)
     - Search, fine reach (LSB)
     - Ladder, sign-off and kit (µA)
   * - tt
     - 4.25, 3.71, 3.88
     - 4.82
     - 10.8, 5.30
     - 0.445, 0.442
     - 3.75, 6.23
     - 1.20, 1.24
   * - ss_cold
     - 2.46, 2.36, 2.23
     - 3.48
     - 5.92, 5.24
     - 0.469, 0.463
     - 3.93, 6.53
     - 0.94, 0.99
   * - ss_hot
     - 4.35, 4.01, 4.00
     - 5.12
     - 11.3, 5.78
     - 0.439, 0.431
     - 3.65, 6.07
     - 1.28, 1.44
   * - ff_cold
     - 4.40, 3.70, 3.98
     - 4.92
     - 11.2, 4.95
     - 0.431, 0.432
     - 3.66, 6.10
     - 1.15, 1.20
   * - ff_hot
     - 6.16, 5.20, 5.62
     - 6.68
     - 16.1, 5.57
     - 0.432, 0.426
     - 3.61, 6.01
     - 1.62, 1.76

The coarse step is a current imbalance over gm, so it is smallest at ss_cold, where the input pair is in weak
inversion, and largest at ff_hot, where its mean is 1.44 times its value at tt. The ss_cold range is the
narrowest margin of the sizing, 5.92 LSB against 5.24 LSB. The carry from 1 to 2 is the smallest step at tt and
at both ff corners. On
the kit's library the ladder draws most at ff_hot, 1.76 µA with its generic model, because the body's
temperature coefficient lowers the resistance by 12 % at 125 °C, which sign-off's models leave out. The fixed
1.41 µm model draws more at 27 °C and at −40 °C, and the larger of the two is held to 2 µA.

``signoff run`` in the two-core CI run at commit d8ae2fa gave these figures for the rows on the schematic, every
one met. The rows now hold the extracted layout (see Comparator layout).

* ``residual_offset``: at most 0.227 LSB over 30 samples at tt (sample 4, an offset of −0.227 LSB that the
  search left between two codes at equal distance);
* ``residual_offset_extremes``: at most 0.211 LSB over ten samples at each extreme corner (ss_cold sample 1);
* ``trim_range``: mean and 3 sigma of the offset over the coarse range from −0.267 to 0.280;
* ``memory``: at most 0.016 LSB (ss_hot), 0 at ff_hot;
* ``offset_drift``: at most 0.398 LSB after 512 conversions of the background loop (tt sample 4 at 125 °C),
  where the loop ended on the fine code next to the better one, as its dither allows.

The search stepped the coarse code back in 40 of the run's 70 samples, wherever the coarse search left more than
eight fine steps to count: 17 of 30 at tt, where eight steps of 0.44 LSB cover 3.5 LSB of a 4.25 LSB first
step, none at ss_cold, where the steps are shorter than that, and all ten at ff_hot. The schematic's 30 samples
at tt, which ``make test`` trimmed then, gave an untrimmed offset sigma of 1.093 LSB against 1.359 LSB predicted,
and a worst residual of 0.227 LSB. The trim model, played with each sample's measured levels and fine step,
takes every fine step as equal to the last one measured. On those samples it chose the bench's codes and
residual for 27 of the 30: seeds 11 and 16 lay 0.027 LSB and 0.016 LSB from the step-back point in the model and
stepped back on the bench, where the eight fine steps were a little shorter, and seed 4 was a tie between its
last two codes.

``make compare`` now plays the model on the 30 samples of the extracted cell that sign-off trims for row
``residual_offset``. In sign-off's run at commit 9115a44 it chose the bench's codes for 28 of them. Samples 2 and
13 lie 0.047 LSB and 0.016 LSB from a tie between their last two codes, where the model kept the other one.
``tests/after_signoff.py`` lists the exact agreement as a miss and requires every sample on which the two differ
to lie within 0.05 LSB of the step-back point or of a tie.

Background loop
~~~~~~~~~~~~~~~

The coarse correction scales with absolute temperature while the offset stays nearly constant in volts, so a
trim found at 27 °C drifts. During every tracking phase both top plates sit at VCM and the comparator fires
once; every 15 decisions the fine count steps one toward removing their majority. At either end of the counter
the coarse code moves one step and the counter restarts from the other end. The restart moves the trip point
the wrong way by 15 fine steps less one coarse step, about 2.6 LSB at tt, and the loop takes about six steps to
recover, which 512 conversions (34 steps) allow. The first ten samples at tt of the ``comparator_trim`` bench trim at
27 °C, then run the loop at −40 °C and at 125 °C and print ``drift_residual_lsb`` for row ``offset_drift``. The
bench is noise-free, so one comparison stands for the 15 of a step.

The loop as planned never holds a code. It keeps stepping between the two fine codes around zero, and a review
of the changed trim, with behavioural models only, found that this dither costs about 1.8 dB of SNDR at 0.2 LSB
of comparator noise, and that the restart at the other end of the counter can jump by about 5 LSB at −40 °C. The
review table gives the figures and the fixes, which are not built yet.

Comparator layout
-----------------

``make layout`` builds the cell ``comparator`` from the sized netlist ``build/sar10/comparator.spice`` in three
steps. ``layout/comparator.py devices`` lists every distinct device, Magic draws each one with the kit's
generator (``layout/comparator_devices.tcl``), and ``layout/comparator.py assemble`` places and wires the cells
with klayout.db. Each MOSFET finger is its own cell with its own guard ring and its gate contacted on top, so a
device of several fingers becomes as many cells, which LVS merges again. The ladder uses the kit's
res_xhigh_po_1p41 cell and the decaps the cap_mim_m3_1 generator. No size is typed into the scripts. A device
of the netlist that the row plan leaves out, a plan entry that the netlist lacks, a body that is not the net of
its well and a multiplier all stop the build.

.. list-table:: Rows of the cell, from the bottom
   :header-rows: 1

   * - Row
     - Devices
   * - tap trees, down side
     - the switches of the three upper tree levels and the body switches to TAPD, then the 16 first-level
       switches on LT0 to LT15
   * - ladder
     - the 15 lower segments, the 16 resistors above the top tap with the bottom resistor, and the 15 upper
       segments, each res_xhigh_po 1.41 µm wide
   * - tap trees, up side
     - the 16 first-level switches on LT15 to LT30, then the upper levels and the body switches to TAPU
   * - trim logic
     - an NMOS row and a PMOS row: the enable gates of each coarse bit, the code and fine-bit inverters
   * - input pair
     - one deep n-well: the keepers, the coarse units with their switches, and the input pair, see below
   * - core
     - an NMOS row and a PMOS row: tail, latch, integration capacitors, reset switches, output inverters,
       VALID gates and the clock buffers
   * - decaps
     - the two MIM decaps of the bodies

The input pair row lies in one deep n-well. Each input device is drawn as two halves of 2 µm. The halves of
XMIP sit at the two ends of the pair, each in its own isolated p-well on BODYP with a dummy half at its outer
end, and the two halves of XMIN share the middle well on BODYN, so the pair reads A B B A and both devices have
their centroid on the cell's axis. The dummies have gate, source and drain on their well's body. The coarse
units and their switches sit in two more isolated p-wells on VSS, outside the input devices' wells, and their
keepers in the deep n-well's own nwell, one group at each end. The nwell covers the deep n-well from 1.3 µm
inside its edge to 0.5 µm outside (nwell.5a asks for 1.03 µm and 0.4 µm), every isolated p-well lies 1.9 µm
inside the edge, and the rows on either side keep their nwell more than 4.5 µm away (nwell.7). The guard rings
of a well's devices are joined on li and taken to its body net, and an n-tap at the left end ties the nwell to
VDD.

The pair row and the two core rows are drawn in mirror image about the cell's axis, with each right-hand
device the mirror of its left-hand partner. The latch pairs XMLNX and XMLNY and XMLPX and XMLPY, the reset
switches, the integration capacitors and the output inverters therefore face each other across the axis.

Each terminal is taken on met2 straight up or down into the channel above or below its row, where each net has
a met3 track. Nets of neighbouring rows meet in the channel between them, and a net that spans more rows takes
a met4 trunk, placed over the rows near the middle of its pins. VDD and VSS take wide trunks at the sides. Where
a line from below and one from above would meet, the lower net takes the lower track, and a cycle of such
constraints sends a net and its mirror to trunks. In the pair and core rows every terminal goes up, and their
channels are packed in mirror image. Each mirrored pair lies between two VSS shield tracks, on one track where
the two do not overlap and on two where they do, and two overlapping tracks are given the same reach, so P and
Q, and X and Y, see the same neighbours over the same length. Mirrored trunks lie at mirrored places. The
units' source nodes AL0 to AR1 take the lowest tracks of the pair's channel. Every port is labelled on its
trunk or track in the top cell.

The cell measures 137.04 µm × 245.89 µm (33,696 µm²). The pair row, 130 µm wide, sets the width, and the row
of 58 µm resistors above the ladder's top tap takes 64 µm of the height. ``signoff run`` finds no violation in the kit's
KLayout deck or in Magic's full rules, Magic and Netgen match the layout to the schematic, and the comparator's
benches run on Magic's extraction, with the wiring capacitance and without its resistance.

Extracted figures
~~~~~~~~~~~~~~~~~

``make signoff`` writes ``build/sar10/comparator_extracted.md`` with ``benches/comparator_extracted.py``. It
puts the sizer's schematic figures beside the extracted ones that ``signoff run`` has just measured. The table
below is from ``signoff run signoff/adc_core.toml`` on the layout of commit 9168a22, run once beside the work on
eight cores, and from the schematic trim samples of the previous CI build, which used the same sized netlist.
Every Monte Carlo now runs once, inside ``signoff run``, so the schematic's samples are no longer trimmed, and the
table that ``make signoff`` writes puts the extracted offset sigma beside the sizer's prediction (1.359 LSB) in
place of the schematic's rows of offset sigma, mean and residual.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, worst corner
     - Extracted, worst corner
     - Change
   * - noise (LSB rms)
     - 0.178 (ss_hot)
     - 0.120 (ss_hot)
     - −33 %
   * - decision time at 0.5 LSB (ns)
     - 3.19 (ss_cold)
     - 11.36 (ss_cold)
     - +256 %
   * - mean coarse step (LSB)
     - 5.66 (ff_hot)
     - 7.49 (ff_hot)
     - +32 %
   * - fine step (LSB)
     - 0.463 (ss_cold)
     - 0.455 (ss_cold)
     - −2 %
   * - untrimmed offset sigma at tt (LSB)
     - 1.093
     - 1.158
     - +6 %
   * - untrimmed offset mean at tt (LSB)
     - 0.073
     - 0.163
     - +0.09 LSB
   * - residual after trim (LSB)
     - 0.227 (tt)
     - 0.227 (ff_hot)
     - 0 %

The same run met every comparator row on the extracted netlist: noise at most 0.120 LSB (ss_hot), decision time
at most 11.36 ns (ss_cold), residual offset at most 0.227 LSB over 30 samples at tt and 0.227 LSB over ten at
each extreme corner, the offset over the coarse range from −0.238 to 0.261 (mean and 3 sigma), memory at most
0.078 LSB (ss_cold) and the background loop's residual at most 0.320 LSB (tt sample 9).

The wiring moves noise, decision time and coarse step by more than 20 %. Magic extracts 1.68 pF of wiring in
all. The one-finger cells with their own rings spread the core over 100 µm, and the tracks and trunks put about
56 fF of wiring on each of P and Q and 50 fF on each of X and Y, against 33 fF of integration capacitance in the
schematic's sizing. The integration time at tt grows from 0.37 ns to 0.89 ns, so the noise falls, and the latch
is slower, so the decision time rises. The clock's load rises from 1.8 fF to 12.9 fF and the energy of a period
at tt from 0.62 pJ to 1.84 pJ. Eleven decisions at ff_hot take 27 pJ a conversion, against the budget's 6 pJ
(design review, wiring of the comparator).

The coarse step rises because of the units' source nodes, which carry 9.3 fF (AL0, AR0) and 13.3 fF (AL1, AR1)
of wiring. A parked unit's keeper ties its source to its own integration node, so each coarse code adds that
capacitance to one side and moves the trip point beyond the unit's current. A run of the trim levels on the
schematic with 10 fF and 20 fF added to these nodes took the coarse range at ff_hot past the bench's 24 LSB
bracket, while 50 fF on both P and Q shortened the steps. Every one of the 40 samples at the extreme corners still trimmed to 0.227 LSB or less, but the mean step at
ff_hot of 7.49 LSB is above the 7 LSB that the sizer holds on the schematic (design review, units' source
nodes).

The untrimmed offset's mean moves by 0.09 LSB at tt, the offset that the remaining imbalance of the wiring
gives. NA and NB, the VALID gates' nodes, differ by 7.7 fF, because the VALID NAND is not symmetric, and the
bodies by 17 fF, which their 22 µm decaps dwarf.

The comparator's bench was run once at the fast and hot crossing at low supply on the extracted cell, with
``signoff sim signoff/adc_core.toml comparator --corner ff_hot --at vdd=1.62``. It met its three rows, with
0.127 LSB of noise, a decision time of 5.54 ns and a memory of 0.008 LSB, and gave Tint 1.12 ns and 1.57 pJ a
period. Low supply makes the input pair slower and its LSB smaller, so the noise there is the highest of any run
of the extracted cell, still well within the row's 0.3 LSB, and no row was added.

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
