PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
EYE_RUN := build/signoff/fustap.sim.eye/spec/eye/tt
MODEL_RUNS := build/signoff/fustap.sim.model/spec/model
MODEL_CORNERS := tt,ss_hot,ss_cold,ss_cold_rlow,ff_cold
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := cascade offset_loop
GDS := $(LAYOUTS:%=build/gds/%.gds)

.PHONY: all setup eye model prbs15 results gds pictures test pytest signoff sweep devices prbs clean

all: eye

# Python packages the project imports
setup:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q numpy scipy matplotlib pytest

# PRBS7 eye of the whole amplifier at tt and its plot
eye: benches/prbs7.inc $(GDS)
	$(SIGNOFF) sim signoff/fustap.toml eye --corner tt --samples 0
	$(PYTHON) -m fustap.plots eye $(EYE_RUN)/eye.txt doc/eye_tt.png

# model bench at every corner, and the AC plots from its transistor runs and the model's parameters
# signoff sim empties a bench's folder on each call, so every corner goes in one call
model: $(GDS)
	$(SIGNOFF) sim signoff/fustap.toml model --corner $(MODEL_CORNERS) --samples 0 -j 5
	$(PYTHON) -m fustap.plots ac $(MODEL_RUNS) doc/ac_corners.png doc/model_transistors.png

# PRBS15 eyes of the model at every corner with the noise bench's density; needs the tt record of make eye
prbs15: model
	$(SIGNOFF) sim signoff/fustap.toml noise --corner $(MODEL_CORNERS) -j 5
	$(PYTHON) -m fustap.prbs15 --jobs 5

# the datasheet's results table from the last sign-off run of signoff/fustap.toml
results:
	$(PYTHON) -m fustap.results build/signoff/fustap/spec/values.csv signoff/fustap.toml doc/results.rst

# drawn blocks, from their Magic scripts; Magic leaves rhigh without EXTBlock and nSD, which the fix adds
gds: $(GDS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds/$*
	cd build/gds/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl < /dev/null
	$(PYTHON_EXE) layout/resistor_layers.py build/gds/$*/$*.gds $@

# plan views of the drawn blocks for the docs
pictures: $(GDS)
	for cell in $(LAYOUTS); do $(PYTHON_EXE) layout/picture.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# pytest runs beside the sign-off, which keeps CI under its 30 minutes
test:
	$(MAKE) --no-print-directory -j 2 --output-sync=line pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# SIGNOFF OPEN passes (every failure is on the pending list), FAIL and ERROR stop the build
signoff: gds
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo; echo "pending (signoff/pending):"; cat signoff/pending; exit $$status

sweep:
	$(PYTHON) -m fustap.sweep --plot doc/sweep_nh.png

devices:
	$(PYTHON) -m fustap.devices

prbs:
	$(PYTHON) -m fustap.prbs benches/prbs7.inc

clean:
	rm -rf build
