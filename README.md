# Inuvar

Inuvar sizes the analog core of a 10-bit, 1 MS/s differential SAR ADC on SKY130 at 1.8 V, and the relaxation oscillator that clocks it. You give it a YAML specification and the sky130A PDK root. It fits the MIM mismatch law from its own Monte Carlo runs, sizes the capacitor DAC and plans its common-centroid array, sweeps gm/ID tables of the kit's transistors at every corner and sizes the StrongARM comparator and its two-step offset trim from them, writes the netlists, and drives the layout scripts. Each block is then signed off after extraction, so every predicted figure is checked against a simulation of the real layout.

## Requirements

You need the sky130A kit under `$PDK_ROOT`, and ngspice, xschem, Magic, Netgen and KLayout on your PATH. Python 3.11 with NumPy, PyYAML and the `klayout` module runs the tool and the layout scripts.

Sign-off uses the `signoff` command, which the project does not ship. A block is signed off only when the last line that `signoff run` prints is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

## Building

```
make            # installs the package, sizes specs/sar10.yaml, builds every netlist and layout, checks the array
make test       # runs the unit tests
make signoff    # runs signoff on every configuration, then compares the predictions with its mismatch samples
```

`make` installs the `inuvar` command into `build/venv`. You can then size a specification of your own:

```
build/venv/bin/inuvar size specs/sar10.yaml --pdk-root $PDK_ROOT
```

Results go to `build/sar10/`: the reference and resolution that every bench includes (`reference.spice`), the array plan (`cdac_plan.json`), the DAC schematic (`cdac.sch`) and its netlist (`cdac.spice`), the gm/ID tables (`gmid/`), the comparator's schematic (`comparator.sch`), netlist (`comparator.spice`) and figures (`comparator.json`), and a short report (`report.md`). The tool draws the schematics with the kit's xschem symbols and has xschem write the netlists, which LVS and the benches read. It runs the comparator bench (`benches/comparator.spice`) on the schematic at every corner, without the bench's memory case, which `signoff run` adds, and puts the predicted and simulated noise and decision time side by side in the report, with the worst corner of each. It aims the comparator's coarse trim step at the specification's 4 LSB at tt, chooses the coarse code and the fine ladder from the tables, simulates the chosen trim's steps without mismatch at every corner, checks the ladder's current on the kit's own ngspice library as well, and reports all of it. It then sizes the switches, bootstraps and DAC drivers at ss_cold from the same tables and the array's loads, reports each device and the predicted time constants at every corner (`switches.json` and the report), and copies the drawn sheets of `schematics/` into `build/sar10/` with the sizes written in (`switch_cell.sch`, `bootstrap.sch` and `top_switch.sch`), which xschem netlists. A path that no width up to 50 um can drive in its time stops the tool with the path and the corner. The simulations run side by side, one ngspice process a core. Sizing takes about two and a half minutes held to two cores and four and a half on one, most of it in the gm/ID sweeps and these simulations, and the tables take about 300 MB. The layout is written to `build/gds/`: the array (`cdac.gds`) and the comparator with its trim (`comparator.gds`), whose device cells Magic draws from the sized netlist before klayout.db places and wires them. Every Monte Carlo runs once, inside `signoff run`. `make signoff` then runs `make compare`, which reads the samples that sign-off has just measured: the 40 samples of the extracted array, whose sigma of DNL and INL it compares with the prediction and adds to the report, and the 30 trimmed samples of the extracted comparator at tt, which it compares with the predicted offset and replays in the trim model (`build/sar10/montecarlo.json` and `build/sar10/trim_montecarlo.json`, checked by `tests/after_signoff.py`). A sample that is missing, or that did not print a figure that the comparison needs, stops it. It also writes `build/sar10/comparator_extracted.md`, which puts the comparator's schematic figures beside those of its extracted layout, with the worst corner of each. A missing, misspelled or out-of-range field, or a noise allowance above the specification's 0.3 LSB, stops the tool with a message that names the field, a resolution that the array plan cannot hold stops it before any simulation runs, and a wrong PDK root stops it with the path that was tried. Nothing is written in any of these cases. The tool works in a hidden folder beside `build/sar10/` and moves it into place only when the whole run has passed. A failed ngspice or xschem run, or a netlist that does not hold every unit of the plan on its nets or every device of the comparator, therefore stops the tool with nothing partial written and the earlier results as they were. The message quotes the last lines of the failed tool's log, because the folder that held it is removed.

## Specification

| Field | Meaning |
|---|---|
| kit | kit name under the PDK root (sky130A) |
| resolution | bits: 8, 10 or 12 |
| vref | reference in volts: at the 1.8 V nominal supply it follows the supply at every corner, and below it it is held fixed, at most at 1.62 V, the lowest corner's supply |
| sample_rate | conversions per second |
| linearity_yield | share of arrays that must meet 0.5 LSB of DNL and 1 LSB of INL |
| comparator_noise_lsb | comparator noise allowance in LSB rms, held at every corner in that corner's LSB; at most 0.3, the specification's limit, and `specs/sar10.yaml` allows 0.2, the SNDR budget's figure at the worst corner |

Every figure that the tool prints in LSB is in 2·VREF/2^N of the specification, at its own corner. The comparator's coarse trim steps by the specification's 4 LSB at tt and by no smaller step. At 8 bits the tool sizes the comparator's core but finds no offset trim yet, so it stops at the trim and names the check that limited the nearest candidate.

## Layout of the repository

| Folder | Contents |
|---|---|
| `inuvar/` | the sizing tool |
| `specs/` | specifications |
| `layout/` | Magic Tcl for the device cells, klayout.db scripts for placement and wiring |
| `schematics/` | xschem sheets and symbols of the switch cells, and the script that draws them |
| `benches/` | benches that signoff runs |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/` | design description and review table |
