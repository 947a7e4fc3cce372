# gigbuf: sg13_hv class-AB test-bus buffer

PYTHON_BASE ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/gigbuf.toml
LEAVES := gb_bias gb_tmctl gb_core gb_fold gb_abctl gb_out
# the drawn leaves, each by its own script in layout/ into build/gds, with a picture in doc
DRAWN := gb_core gb_out gb_abctl gb_bias gb_tmctl gb_fold
# the buffer with every leaf extracted, each drawn leaf on its own, and the macro
CONFIGS := $(CONFIG) $(addprefix signoff/,$(addsuffix .toml,$(DRAWN))) signoff/gigbuf_macro.toml
MACRO_GDS := build/gds/gigbuf.gds
MODEL_OSDI := build/model/gigbuf.osdi
REPORTS := $(patsubst signoff/%.toml,build/signoff/%/report.json,$(CONFIGS))
TT_BENCHES := function supply settle gain stability offset wake
# the 1.2 V buffer, on its schematic
LV_CONFIG := signoff/gigbuf_lv.toml
LV_BENCHES := function supply settle gain stability offset startup iq

.PHONY: all venv char sim sim-lv review-lv layout extract model crossings review testmode datasheet test check clean

all: check

$(PYTHON): requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

venv: $(PYTHON)

# sg13_hv and sg13_lv device curves for sizing, into build/char and build/char/lv
char: $(PYTHON)
	$(PYTHON) char/characterize.py --out build/char

# the whole buffer at the typical corner
sim: $(PYTHON)
	@for bench in $(TT_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# the 1.2 V buffer at the typical corner
sim-lv: $(PYTHON)
	@for bench in $(LV_BENCHES); do \
		signoff sim $(LV_CONFIG) $$bench --corner tt || exit 1; \
	done

# outside CI: Vds - Vdsat of every stacked device of the 1.2 V buffer at 0.25 V, vdd/2 and vdd - 0.25 V
# out, the input range where both pairs conduct, and out through an en ramp, at every corner
review-lv: $(PYTHON)
	signoff sim crossings/gigbuf_lv.toml headroom --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --schematic --at level=-1,0,1
	signoff sim crossings/gigbuf_lv.toml overlap --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --schematic
	signoff sim crossings/gigbuf_lv.toml enramp --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --schematic --at level=-1,0,1

# the drawn leaves, the project's own rule script on each, their pictures, then the macro with its
# LEF abstract and a schematic that holds the whole hierarchy for its LVS, without gb_amp's estimated
# wire loads, which the macro's own extraction replaces
layout: $(PYTHON)
	@for cell in $(DRAWN); do \
		echo "layout: $$cell"; \
		$(PYTHON_EXE) layout/$$cell.py --gds build/gds/$$cell.gds || exit 1; \
		$(PYTHON) layout/kit_rules.py build/gds/$$cell.gds $$cell || exit 1; \
	done
	$(PYTHON_EXE) layout/gigbuf.py --gds build/gds/gigbuf.gds
	$(PYTHON) layout/kit_rules.py build/gds/gigbuf.gds gigbuf
	mkdir -p build/lef build/spice
	rm -f build/lef/gigbuf.lef
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gigbuf_lef.tcl > build/lef/gigbuf.log 2>&1
	test -s build/lef/gigbuf.lef
	cat $(addprefix spice/,$(addsuffix .spice,$(LEAVES)) gb_amp.spice gigbuf.spice) | sed '/cparasitic/d' > build/spice/gigbuf_macro.spice

# the extracted leaves that the buffer's benches simulate, the extracted macro, and the wiring
# between blocks against gb_amp's estimates, into doc/wiring.md
extract: layout
	signoff extract $(CONFIG) $(DRAWN)
	signoff extract signoff/gigbuf_macro.toml gigbuf
	$(PYTHON) layout/wiring.py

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

# sign-off reports for a clone that has none yet; make check always runs every one afresh
$(MACRO_GDS):
	$(MAKE) layout

build/signoff/%/report.json: | $(PYTHON) $(MACRO_GDS)
	signoff run signoff/$*.toml

# numpy's maths library would start a thread a core
test: $(PYTHON)
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q

# The buffer's run is the longest, so the drawn cells', the macro's and the 1.2 V buffer's runs go
# beside it, one at a time, and its log follows theirs. They run at a lower priority, because the
# buffer's planted faults run one simulation at a time once its rows are done, and the sooner its
# rows finish the sooner CI does. Every configuration runs even after one fails, and the target
# fails if any did.
check: test layout model
	@mkdir -p build; status=0; \
	signoff run $(CONFIG) > build/check-gigbuf.log 2>&1 & buffer=$$!; \
	for config in $(filter-out $(CONFIG),$(CONFIGS)) $(LV_CONFIG); do nice -n 10 signoff run $$config || status=1; done; \
	wait $$buffer || status=1; cat build/check-gigbuf.log; exit $$status

clean:
	rm -rf build
