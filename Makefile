# kawa-carry: build and characterise the cells, copy their views, test and sign off; make cases judges the generator's own cases
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS ?=
JOBS ?= $(shell nproc)
PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2
PROBE := build/probe
PROBE_CELL_LEFS = $(sort $(wildcard cells/*/*.lef))
PROBE_LEFS = $(PLATFORM)/lef/sg13g2_tech.lef $(PLATFORM)/lef/sg13g2_stdcell.lef $(PROBE_CELL_LEFS)
# The probe is routed at its own utilisation and at 85%, with our cells and with kit cells in their place.
# Each run is named probe-CELLS-UTILISATION, and signoff reads the first, in build/probe.
PROBE_RUNS := probe-kawa-64 probe-kawa-85 probe-kit-64 probe-kit-85
probe-kawa-64: PROBE_RUN_DIR = $(PROBE)
probe-kawa-85: PROBE_RUN_DIR = $(PROBE)_85
probe-kit-64: PROBE_RUN_DIR = $(PROBE)_kit
probe-kit-85: PROBE_RUN_DIR = $(PROBE)_kit_85
PROBE_GDS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds $(sort $(wildcard build/gds/kawa_*.gds))

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif

.PHONY: all cells extract liberty verilog views test signoff probe $(PROBE_RUNS) cases chain rivals clean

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

# The probe block for the routed check: placed and routed from the committed LEFs, streamed with the built GDS.
# The four runs are independent and take JOBS at a time. The table is written even when a run fails, so
# that its figures can be seen, and make fails after it.
probe: cells
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts" >&2; exit 1; }
	$(MAKE) --no-print-directory --keep-going --output-sync=target -j $(JOBS) $(PROBE_RUNS); runs=$$?; \
		$(PY) -m kawa.probe table --output $(PROBE)/probe_table.txt \
			$(foreach dir,$(PROBE) $(PROBE)_kit $(PROBE)_85 $(PROBE)_kit_85,$(dir)/probe.json) || exit 1; \
		exit $$runs
	$(PYTHON) $(FLOW_HOME)/util/generate_klayout_tech.py --template $(PLATFORM)/sg13g2.lyt \
		--output $(PROBE)/klayout.lyt --lef-files $(PROBE_LEFS) --reference-dir $(PROBE) \
		--map-files $(PLATFORM)/sg13g2.map
	klayout -zz -rd design_name=kawa_probe -rd in_def=$(PROBE)/probe.def -rd in_files="$(PROBE_GDS)" \
		-rd seal_file= -rd out_file=$(PROBE)/probe.gds -rd tech_file=$(PROBE)/klayout.lyt \
		-rd layer_map=$(PLATFORM)/sg13g2.map -r $(FLOW_HOME)/util/def2stream.py > $(PROBE)/gds.log 2>&1 \
		|| { cat $(PROBE)/gds.log; exit 1; }

# One OpenROAD run of the probe with one thread, then the off-pin check on our cells' pins. The check
# also reads a block whose routing failed, as long as it was written.
$(PROBE_RUNS): $(VENV)/done
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts" >&2; exit 1; }
	rm -rf $(PROBE_RUN_DIR)
	mkdir -p $(PROBE_RUN_DIR)
	status=0; \
	PROBE_DIR=$(PROBE_RUN_DIR) PROBE_CELLS=$(word 2,$(subst -, ,$@)) PROBE_UTILISATION=$(word 3,$(subst -, ,$@)) \
		KAWA_LEFS="$(PROBE_CELL_LEFS)" openroad -exit -no_init -threads 1 flow/probe/probe.tcl \
		> $(PROBE_RUN_DIR)/probe.log 2>&1 || { tail -n 40 $(PROBE_RUN_DIR)/probe.log; status=1; }; \
	$(if $(filter probe-kawa-%,$@),test -e $(PROBE_RUN_DIR)/probe.def && $(PY) -m kawa.probe off-pin \
		$(PROBE_RUN_DIR)/probe.def --tech $(PLATFORM)/lef/sg13g2_tech.lef --output $(PROBE_RUN_DIR)/off_pin.txt \
		$(PROBE_CELL_LEFS) || status=1;) \
	exit $$status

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
