# kawa-carry: build and characterise the cells, copy their views, test and sign off; make cases judges the generator's own cases
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS ?=
JOBS ?= $(shell nproc)
PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2
PROBE := build/probe
PROBE_LEFS = $(PLATFORM)/lef/sg13g2_tech.lef $(PLATFORM)/lef/sg13g2_stdcell.lef $(sort $(wildcard cells/*/*.lef))
PROBE_GDS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds $(sort $(wildcard build/gds/kawa_*.gds))

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif

.PHONY: all cells extract liberty verilog views test signoff probe cases chain rivals clean

all: views

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

cells: $(VENV)/done
	$(PY) -m kawa cells --jobs $(JOBS) $(CELLS)

# The netlists that signoff simulates, characterised as they are
extract: cells
	signoff extract signoff/kawa_carry.toml

liberty: extract
	$(PY) -m kawa liberty --jobs $(JOBS)

verilog: liberty
	$(PY) -m kawa verilog

views: cells liberty verilog
	$(PY) -m kawa views

test: $(VENV)/done
	$(PY) -m pytest -q tests

signoff: verilog probe
	signoff run signoff/kawa_carry.toml

# The probe block for the routed check: placed and routed from the committed LEFs, streamed with the built GDS
probe: cells
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts" >&2; exit 1; }
	rm -rf $(PROBE)
	mkdir -p $(PROBE)
	openroad -exit -no_init flow/probe/probe.tcl > $(PROBE)/probe.log 2>&1 || { tail -n 40 $(PROBE)/probe.log; exit 1; }
	cat $(PROBE)/probe.json
	$(PYTHON) $(FLOW_HOME)/util/generate_klayout_tech.py --template $(PLATFORM)/sg13g2.lyt \
		--output $(PROBE)/klayout.lyt --lef-files $(PROBE_LEFS) --reference-dir $(PROBE) \
		--map-files $(PLATFORM)/sg13g2.map
	klayout -zz -rd design_name=kawa_probe -rd in_def=$(PROBE)/probe.def -rd in_files="$(PROBE_GDS)" \
		-rd seal_file= -rd out_file=$(PROBE)/probe.gds -rd tech_file=$(PROBE)/klayout.lyt \
		-rd layer_map=$(PLATFORM)/sg13g2.map -r $(FLOW_HOME)/util/def2stream.py > $(PROBE)/gds.log 2>&1 \
		|| { cat $(PROBE)/gds.log; exit 1; }

# The generator's layout cases, judged by the kit's deck alone
cases: $(VENV)/done
	$(PY) -m kawa cases --jobs $(JOBS)
	signoff run signoff/kawa_cases.toml --only drc,lvs,lef,abutment

# kawa_xor2tg_1 in two paths with kit drivers, and the kit drivers alone, timed by ngspice and by OpenSTA on the Liberty
chain:
	$(PY) benches/chain.py

# Our cells against kit cells of the same function, both RC-extracted; PAIRS=CELL runs one pair and keeps the others' figures.
# Three ngspice processes unless JOBS is given.
rivals: $(VENV)/done
	$(PY) benches/rivals.py --jobs $(if $(filter command line,$(origin JOBS)),$(JOBS),3) $(if $(PAIRS),--pairs $(PAIRS))

clean:
	rm -rf build
