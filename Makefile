CELLS      := isoand_x1 lsup_x1 lsupprot_x1 lsdn_x1
CORNERS    := typ_1p20V_3p30V_25C slow_1p08V_3p00V_125C fast_1p32V_3p60V_m40C
TYPICAL    := typ_1p20V_3p30V_25C
JOBS       ?= $(shell nproc)
STRESS_JOBS ?= 2
CHARACTERISE ?= $(PYTHON) -m iclevelshift.characterise
STRESSCHECK ?= $(PYTHON) -m iclevelshift.stress
DELAYRUN   ?= $(PYTHON) -m iclevelshift.delay
CONFIG     := signoff/iclevelshiftcells.toml
PDK_ROOT   ?= /opt/pdk
BUILD      := build
VENV       := .venv
PYTHON     := $(VENV)/bin/python
PYTEST     := $(PYTHON) -m pytest -q
APT_NEEDS  := patch rsync git python3 python3-venv
KIT        := $(PDK_ROOT)/ihp-sg13g2
KIT_DIRS   := $(KIT) $(KIT)/libs.tech/klayout/tech/drc/rule_decks \
              $(addprefix $(KIT)/libs.ref/sg13g2_stdcell/,gds lef spice)

export PDK_ROOT
export TMPDIR ?= /tmp

GDS       := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF       := $(CELLS:%=$(BUILD)/lef/%.lef)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
CHAR      := $(foreach corner,$(CORNERS),$(CELLS:%=$(BUILD)/char/$(corner)/%.json))
LIBS      := $(CORNERS:%=$(BUILD)/lib/iclevelshiftcells_%.lib)
VERILOG   := $(CELLS:%=$(BUILD)/verilog/%.v)
SOURCES   := $(wildcard iclevelshift/*.py) cells/cells.toml
CHAR_SRC  := $(addprefix iclevelshift/,characterise.py spice.py logic.py cells.py kit.py files.py) \
             cells/cells.toml $(wildcard signoff/*.toml)
STRESS    := $(foreach corner,$(CORNERS),$(CELLS:%=$(BUILD)/stress/$(corner)/%/stress.txt))
DELAY     := $(CELLS:%=$(BUILD)/delay/$(TYPICAL)/%/figures.txt)
SHEETS    := $(CELLS:%=$(BUILD)/datasheets/%.md)
VIEWS     := $(GDS) $(LEF) $(EXTRACTED) $(LIBS) $(VERILOG) $(SHEETS)

# An empty view can only be left from a broken write, so it is rebuilt even when newer than its sources.
EMPTY     := $(filter $(VIEWS),$(shell find $(BUILD) -type f -empty 2>/dev/null))

.PHONY: all build setup kit gds lef extract lib verilog stress delay datasheets views block level-check block-timing signoff \
        test clamp-test study lock clean FORCE
.DELETE_ON_ERROR:

all: build block signoff

build: gds lef extract lib verilog datasheets

# SET-UP
setup: kit $(VENV)/.stamp

# The kit is checked on every run, because the stamp can outlive a PDK_ROOT. make's own error
# keeps the message to one line.
kit:
	$(if $(PDK_ROOT),,$(error PDK_ROOT is empty))
	$(if $(wildcard $(PDK_ROOT)/.),,$(error PDK_ROOT $(PDK_ROOT) is not a folder))
	$(foreach dir,$(KIT_DIRS),$(if $(wildcard $(dir)/.),,$(error kit folder missing: $(dir))))

# make itself must be there already, as it runs this rule
$(VENV)/.stamp: pyproject.toml | kit
	@missing=""; for p in $(APT_NEEDS); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then \
	  echo "apt-get install$$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e '.[test]'
	@for tool in signoff magic netgen ngspice sta yosys iverilog vvp klayout openroad; do \
	  command -v $$tool >/dev/null || { echo "missing tool on PATH: $$tool"; exit 1; }; done
	touch $@

# VIEWS
gds: $(GDS)

.SECONDEXPANSION:
$(BUILD)/gds/%.gds: cells/$$*/$$*.py $(SOURCES) | setup
	$(PYTHON) -m iclevelshift.gds $* --out-dir $(BUILD)/gds

lef: $(LEF)

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds $(SOURCES) | setup
	$(PYTHON) -m iclevelshift.lef $* --gds-dir $(BUILD)/gds --out-dir $(BUILD)/lef

extract: $(EXTRACTED)

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds cells/$$*/$$*.cdl $(wildcard signoff/*.toml) | setup
	signoff extract $(CONFIG) $*

# One characteriser run covers every cell and corner, so that its ngspice runs share one pool of JOBS workers.
lib: $(LIBS)

$(CHAR) &: $(EXTRACTED) $(CHAR_SRC) | setup
	$(CHARACTERISE) $(CELLS) --jobs $(JOBS) --out-dir $(BUILD)/char

$(BUILD)/lib/iclevelshiftcells_%.lib: $(CHAR) $(LEF) $(SOURCES) | setup
	$(PYTHON) -m iclevelshift.liberty $(CELLS) --corner $* --out-dir $(BUILD)/lib

verilog: $(VERILOG)

$(BUILD)/verilog/%.v: $(SOURCES) $(BUILD)/lib/iclevelshiftcells_$(TYPICAL).lib | setup
	$(PYTHON) -m iclevelshift.verilog $* --liberty $(BUILD)/lib/iclevelshiftcells_$(TYPICAL).lib \
	  --out-dir $(BUILD)/verilog

# DATASHEETS
# The stress runs here are the stress checker's own, outside signoff, so that the datasheets can be built
# and compared before the sign-off starts. Each takes STRESS_JOBS workers, because most of its time is a
# serial search, and make -j runs several side by side.
stress: $(STRESS)

$(BUILD)/stress/%/stress.txt: $$(BUILD)/extracted/$$(notdir $$*).spice $(CHAR_SRC) iclevelshift/stress.py \
                               iclevelshift/threshold.py | setup
	mkdir -p $(@D)
	$(STRESSCHECK) $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --jobs $(STRESS_JOBS) \
	  --out-dir $(BUILD)/stress > $@.partial
	mv $@.partial $@

# The delay benches of the sign-off, run here at the typical corner for the same reason (iclevelshift.delay).
delay: $(DELAY)

$(BUILD)/delay/$(TYPICAL)/%/figures.txt: $(BUILD)/extracted/%.spice benches/delay_%.sp \
                                         iclevelshift/delay.py iclevelshift/bench.py $(CHAR_SRC) | setup
	$(DELAYRUN) $* --corner $(TYPICAL) --out-dir $(BUILD)/delay/$(TYPICAL)/$*

datasheets: $(SHEETS)

$(BUILD)/datasheets/%.md: $(LIBS) $(BUILD)/lef/%.lef $(BUILD)/gds/%.gds $(SOURCES) \
                          $$(foreach corner,$(CORNERS),$(BUILD)/stress/$$(corner)/$$*/stress.txt) \
                          $(BUILD)/delay/$(TYPICAL)/%/figures.txt | setup
	$(PYTHON) -m iclevelshift.datasheet $* --out-dir $(BUILD)/datasheets

# Copies the rebuilt views over the committed ones.
views: lef lib verilog datasheets
	cp $(LEF) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/
	mkdir -p doc/datasheets
	cp $(SHEETS) doc/datasheets/

$(EMPTY): FORCE

# BLOCK
# ORFS places and routes block/ with the committed LEF and Liberty and the GDS just built.
FLOW_HOME     ?= /opt/orfs/flow
BLOCK_FLOW    ?= $(MAKE) -C $(FLOW_HOME)
KIT_LIBERTY   := $(KIT)/libs.ref/sg13g2_stdcell/lib
BLOCK_RUN     := $(BUILD)/block/orfs
BLOCK_RESULTS := $(BLOCK_RUN)/results/ihp-sg13g2/levelblock/base
BLOCK_VIEWS   := $(addprefix $(BUILD)/block/6_final.,odb gds v spef sdc)

block: level-check block-timing

$(BLOCK_VIEWS) &: $(wildcard block/*) $(GDS) $(CELLS:%=lef/%.lef) $(wildcard lib/*.lib) | setup
	rm -rf $(BLOCK_RUN)
	mkdir -p $(BUILD)/block
	$(BLOCK_FLOW) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_RUN) finish \
	  > $(BUILD)/block/orfs.log 2>&1 || { tail -40 $(BUILD)/block/orfs.log; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v \
	  $(BLOCK_RESULTS)/6_final.spef $(BLOCK_RESULTS)/6_final.sdc $(BUILD)/block/

level-check: $(BUILD)/block/6_final.v | setup
	$(PYTHON) -m iclevelshift.levelcheck --netlist $< --ports block/ports.toml \
	  --liberty $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib

block-timing: $(BLOCK_VIEWS) | setup
	$(PYTHON) -m iclevelshift.blocktiming --block-dir $(BUILD)/block --kit-liberty $(KIT_LIBERTY) \
	  --out $(BUILD)/block/timing.txt

# SIGN-OFF
signoff: $(VIEWS) $(BLOCK_VIEWS) | setup
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# STUDY
# The up-shifter core candidates of study/ at the 21 supply points, on their schematics (doc/upshifter_study.rst).
STUDY_CORES  ?= $(basename $(notdir $(wildcard study/*.spice)))
STUDY_POINTS := $(STUDY_CORES:%=$(BUILD)/study/%/points.csv)
STUDY_SRC    := study/edges.sp study/energy.sp cells/cells.toml $(wildcard signoff/*.toml) \
                $(addprefix iclevelshift/,study.py stress.py oppoint.py spice.py characterise.py)

study: $(STUDY_POINTS) | setup
	$(PYTHON) -m iclevelshift.study $(STUDY_CORES) --table --out-dir $(BUILD)/study

$(BUILD)/study/%/points.csv: study/%.spice $(STUDY_SRC) | setup
	$(PYTHON) -m iclevelshift.study $* --jobs $(JOBS) --out-dir $(BUILD)/study

# TESTS
# The hand-written arc deck simulates the extracted netlist.
test: setup $(EXTRACTED)
	$(PYTEST)

# The committed isoand_x1 model against its clamp testbench; signoff's swap_model fault runs this.
clamp-test:
	mkdir -p $(BUILD)/clamp
	iverilog -o $(BUILD)/clamp/isoand_x1_tb.vvp -s isoand_x1_tb tests/cases/isoand_x1_tb.v verilog/isoand_x1.v
	vvp -N $(BUILD)/clamp/isoand_x1_tb.vvp

clean:
	rm -rf $(BUILD)
