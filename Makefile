# Library build and sign-off for amble-carry.

PYTHON_BASE ?= python3
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.stick))))
SIGNOFF := signoff/amble.toml
TYPICAL_LIB := $(BUILD)/lib/amble_carry_typ_1p20V_27C.lib

FLOW_RESULTS := $(BUILD)/block/flow/results/ihp-sg13g2/adder_bank/base

.PHONY: all venv schematics layout lef verilog extract lib char-bench char-study bench-step block carry-path chain views test pytest signoff clean

all: extract lib verilog block

# VENV
# Only the dependencies go into the venv. The package itself runs from the work tree, so that
# a copy of the tree (as the faults check makes) runs its own code.
$(VENV)/.done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/python -c "import tomllib; print(*tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies'], sep='\n')" > $(BUILD)/requirements.txt
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r $(BUILD)/requirements.txt
	touch $@

venv: $(VENV)/.done

# SCHEMATICS, LAYOUTS, ABSTRACTS
schematics: $(CELLS:%=$(BUILD)/schematic/%.spice)

$(BUILD)/schematic/%.spice: $(VENV)/.done amble_carry/schematics/*.py amble_carry/catalogue.py
	$(PYTHON) -m amble_carry.schematics $(BUILD)/schematic $*

layout: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: cells/%.stick $(VENV)/.done amble_carry/stick.py amble_carry/tech.py amble_carry/layout.py \
		amble_carry/pcells/*.py
	$(PYTHON) -m amble_carry.layout $(BUILD)/gds $*

lef: $(CELLS:%=$(BUILD)/lef/%.lef)

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds amble_carry/abstract.py
	$(PYTHON) -m amble_carry.abstract $(BUILD)/lef $<

# EXTRACTION (netlists that characterisation and the benches simulate)
# The kit's cells that the benches drive, load and compare with are extracted too, for the tests
# that run a bench's deck as sign-off runs it.
extract: $(CELLS:%=$(BUILD)/extracted/%.spice) $(BUILD)/extracted/kit/.done

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds $(BUILD)/schematic/%.spice $(BUILD)/lef/%.lef
	signoff extract $(SIGNOFF) $*

$(BUILD)/extracted/kit/.done: $(VENV)/.done amble_carry/compare.py amble_carry/catalogue.py
	signoff extract $(SIGNOFF) $$($(PYTHON) -m amble_carry.compare kit-cells)
	mkdir -p $(@D)
	touch $@

# CHARACTERISATION (every locked corner, slow and fast first)
lib: $(BUILD)/lib/.done

$(BUILD)/lib/.done: $(CELLS:%=$(BUILD)/extracted/%.spice) amble_carry/characterise/*.py
	$(PYTHON) -m amble_carry.characterise $(CELLS)
	touch $@

# CHARACTERISATION BENCHMARK (both methods side by side on fixed arcs, tables compared point by point)
char-bench: $(CELLS:%=$(BUILD)/extracted/%.spice)
	$(PYTHON) -m amble_carry.characterise.bench

# FULL-GRID STUDY (every state of every cell on the whole grid against the written tables; about 4,500
# core-seconds, outside CI)
char-study: $(BUILD)/lib/.done
	$(PYTHON) -m amble_carry.characterise.study
	$(PYTHON) -m amble_carry.characterise.study --page

# STEP STUDY OF THE BENCHES (every family's decks against finer steps; about 12,000 core-seconds, outside CI)
bench-step: extract
	$(PYTHON) -m amble_carry.bench_step

# VERILOG (specify delays from the typical Liberty)
verilog: $(BUILD)/lib/.done
	$(PYTHON) -m amble_carry.verilog $(BUILD)/verilog --liberty $(TYPICAL_LIB)

# BLOCK (OpenROAD-flow-scripts on the ihp-sg13g2 platform, slow and fast corners)
block: $(BUILD)/block/6_final.odb

$(BUILD)/block/6_final.odb: $(BUILD)/lib/.done $(CELLS:%=$(BUILD)/lef/%.lef) $(CELLS:%=$(BUILD)/gds/%.gds) \
		rtl/adder_bank.v rtl/rca8.v $(wildcard block/*)
	rm -rf $(BUILD)/block
	mkdir -p $(BUILD)/block/flow
	$(MAKE) -C $(BUILD)/block/flow -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		AMBLE_ROOT=$(CURDIR) AMBLE_CELLS="$(CELLS)" WORK_HOME=. NUM_CORES=$$(nproc) > $(BUILD)/block/flow.log 2>&1 \
		|| { tail -40 $(BUILD)/block/flow.log; exit 1; }
	cp $(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.gds $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.sdc \
		$(FLOW_RESULTS)/6_final.spef $(BUILD)/block/
	$(PYTHON) block/render.py $(BUILD)/block/6_final.gds $(BUILD)/block/adder_bank.png \
		$(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp

# CARRY PATH (the routed block's carry path after extraction, ngspice against OpenSTA, both corners)
carry-path: $(BUILD)/carry_path/report.json

$(BUILD)/carry_path/report.json: $(BUILD)/block/6_final.odb $(BUILD)/lib/.done \
		$(CELLS:%=$(BUILD)/extracted/%.spice) amble_carry/carry_path.py
	$(PYTHON) -m amble_carry.carry_path run

# CARRY CHAINS (eight stages of every cell with CI and CO against eight of its kit equivalent, both edges)
chain: $(BUILD)/chain/report.json

$(BUILD)/chain/report.json: $(CELLS:%=$(BUILD)/extracted/%.spice) $(BUILD)/extracted/kit/.done amble_carry/chain.py \
		amble_carry/compare.py amble_carry/stimulus.py
	$(PYTHON) -m amble_carry.chain run

# COMMITTED VIEWS
views: lef lib verilog
	mkdir -p views/lef views/lib views/verilog
	cp $(CELLS:%=$(BUILD)/lef/%.lef) views/lef/
	cp $(BUILD)/lib/*.lib views/lib/
	cp $(BUILD)/verilog/*.v views/verilog/

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: extract lib verilog block carry-path chain
	$(PYTHON) -m pytest -q -n $$(nproc)

signoff: extract lib verilog block
	signoff run $(SIGNOFF)
	$(PYTHON) -m amble_carry.compare check

clean:
	rm -rf $(BUILD)
