# gigbuf: sg13_hv class-AB test-bus buffer

PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/gigbuf.toml
TT_BENCHES := function supply settle gain stability offset

.PHONY: all venv char sim test check clean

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

test: $(PYTHON)
	$(PYTHON) -m pytest -q

check: test
	signoff run $(CONFIG)

clean:
	rm -rf build
