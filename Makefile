# kawa-carry: build the cells, copy their views, test and sign off; make cases judges the generator's own cases
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS ?=
JOBS ?= $(shell nproc)

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif

.PHONY: all cells views test signoff cases clean

all: views

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

cells: $(VENV)/done
	$(PY) -m kawa cells --jobs $(JOBS) $(CELLS)

views: cells
	$(PY) -m kawa views

test: $(VENV)/done
	$(PY) -m pytest -q tests

signoff: cells
	signoff run signoff/kawa_carry.toml

# The generator's layout cases, judged by the kit's deck alone
cases: $(VENV)/done
	$(PY) -m kawa cases --jobs $(JOBS)
	signoff run signoff/kawa_cases.toml --only drc,lvs,lef,abutment

clean:
	rm -rf build
