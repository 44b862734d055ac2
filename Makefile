# Inuvar build

PYTHON ?= python3
SPEC ?= specs/sar10.yaml
NAME := $(basename $(notdir $(SPEC)))
SIZED := build/$(NAME)
GDS := build/gds
VENV := build/venv
RUN := PYTHONPATH=$(CURDIR) $(PYTHON)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all install size layout test compare signoff clean
.DELETE_ON_ERROR:

all: install size layout

# Install through setuptools' develop command, so no build backend is fetched from a registry
install: $(VENV)/bin/inuvar

$(VENV)/bin/inuvar: pyproject.toml
	@test -n "$(PDK_ROOT)" || { echo "make: set PDK_ROOT to the folder that holds sky130A"; exit 1; }
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -c "import setuptools; setuptools.setup()" --quiet develop --no-deps

size: $(SIZED)/cdac_plan.json

$(SIZED)/cdac_plan.json: $(SPEC) $(wildcard inuvar/*.py) benches/comparator.spice $(wildcard schematics/*.sch schematics/*.sym)
	$(RUN) -m inuvar size $(SPEC)

layout: $(GDS)/cdac.gds $(GDS)/comparator.gds

$(GDS)/cdac_unit.gds: layout/unit.tcl $(SIZED)/cdac_plan.json
	mkdir -p $(GDS)
	CDAC_UNIT_GDS=$@ CDAC_UNIT_UM=$$($(PYTHON) -c "import json; print(json.load(open('$(SIZED)/cdac_plan.json'))['unit']['w_um'])") \
		$(MAGIC) layout/unit.tcl

# Check capm.10 here, since signoff's decks leave it out, and the dummy ring and centroids
$(GDS)/cdac.gds: layout/cdac.py layout/check_capm.py layout/check_array.py $(GDS)/cdac_unit.gds $(SIZED)/cdac_plan.json
	$(RUN) layout/cdac.py $(SIZED)/cdac_plan.json $(GDS)/cdac_unit.gds $@
	$(RUN) layout/check_capm.py $@
	$(RUN) layout/check_array.py $@

# Comparator: device cells from the kit generators, then placed and wired
$(GDS)/comparator/devices.txt: layout/comparator.py $(SIZED)/cdac_plan.json
	$(RUN) layout/comparator.py devices $(SIZED)/comparator.spice $@

$(GDS)/comparator/drawn: layout/comparator_devices.tcl $(GDS)/comparator/devices.txt
	COMPARATOR_DEVICES=$(GDS)/comparator/devices.txt $(MAGIC) layout/comparator_devices.tcl
	touch $@

$(GDS)/comparator.gds: layout/comparator.py $(GDS)/comparator/drawn $(SIZED)/cdac_plan.json
	$(RUN) layout/comparator.py assemble $(SIZED)/comparator.spice $(GDS)/comparator $@

# Run the unit tests in two processes, so that both cores of a small machine are busy; the second prints when done
UNIT := $(RUN) -m unittest discover --start-directory tests --top-level-directory . --verbose

test:
	@mkdir -p build
	$(UNIT) --pattern 'test_[m-z]*.py' > build/unit_m_to_z.txt 2>&1 & second=$$!; \
	$(UNIT) --pattern 'test_[a-l]*.py'; first=$$?; \
	wait $$second; status=$$?; \
	echo "unit tests from test_m to test_z:"; cat build/unit_m_to_z.txt; \
	test $$first -eq 0 -a $$status -eq 0

# Compare the predictions and the trim model with the mismatch samples that sign-off has just measured, and put
# the comparator's extracted figures beside its schematic's
compare:
	$(RUN) benches/cdac_montecarlo.py
	$(RUN) benches/comparator_trim_montecarlo.py
	$(RUN) -m unittest tests.after_signoff --verbose
	$(RUN) benches/comparator_extracted.py

signoff:
	signoff run signoff/adc_core.toml
	$(MAKE) compare
	signoff run signoff/osc.toml

clean:
	rm -rf build inuvar.egg-info
