# gigbuf: sg13_hv class-AB test-bus buffer

PYTHON_BASE ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/gigbuf.toml
CORE_CONFIG := signoff/gb_core.toml
CORE_GDS := build/gds/gb_core.gds
# the drawn leaves, each by its own script in layout/ into build/gds, with a picture in doc
DRAWN := gb_core gb_bias gb_tmctl
MODEL_OSDI := build/model/gigbuf.osdi
REPORTS := build/signoff/gigbuf/report.json build/signoff/gb_core/report.json
TT_BENCHES := function supply settle gain stability offset wake

.PHONY: all venv char sim layout extract model crossings review testmode datasheet test check clean

all: check

$(PYTHON): requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

venv: $(PYTHON)

# device curves for sizing, into build/char
char: $(PYTHON)
	$(PYTHON) char/characterize.py --out build/char

# the whole buffer at the typical corner
sim: $(PYTHON)
	@for bench in $(TT_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# the drawn leaves, the project's own rule script on each, and their pictures
layout: $(PYTHON)
	@for cell in $(DRAWN); do \
		echo "layout: $$cell"; \
		$(PYTHON_EXE) layout/$$cell.py --gds build/gds/$$cell.gds || exit 1; \
		$(PYTHON) layout/kit_rules.py build/gds/$$cell.gds $$cell || exit 1; \
	done

# extracted core, which every bench of both configurations simulates
extract: layout
	signoff extract $(CORE_CONFIG) gb_core

# Verilog-A model of gb_amp, for long records; the model bench compiles its own copy
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/gigbuf.va
	mkdir -p $(dir $@)
	openvaf model/gigbuf.va -o $@

# outside CI: range crossings and headroom, into doc/crossings.md
crossings: $(PYTHON)
	$(PYTHON) crossings/crossings.py

# outside CI: small-step ringing and the offset split by mismatch group
review: $(PYTHON)
	signoff sim crossings/crossings.toml smallstep --corner ff_cold
	signoff sim crossings/crossings.toml smallstep --corner ss_hot
	$(PYTHON) crossings/offset_groups.py --corner ss_hot --samples 30

# outside CI: tester readout of the test mode, 200 samples a corner, into doc/testmode.md
testmode: $(PYTHON)
	$(PYTHON) testmode/readout.py

# outside CI: the datasheet from the last sign-off runs and the generated records, into doc/datasheet.md
datasheet: $(PYTHON) model $(REPORTS)
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) datasheet/datasheet.py

# sign-off reports for a clone that has none yet; make check always runs both afresh
$(CORE_GDS):
	$(MAKE) layout

build/signoff/gigbuf/report.json: | $(PYTHON) $(CORE_GDS)
	signoff run $(CONFIG)

build/signoff/gb_core/report.json: | $(PYTHON) $(CORE_GDS)
	signoff run $(CORE_CONFIG)

# numpy's maths library would start a thread a core
test: $(PYTHON)
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q

check: test layout model
	signoff run $(CONFIG)
	signoff run $(CORE_CONFIG)

clean:
	rm -rf build
