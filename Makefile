CELLS      := isoand_x1
CONFIG     := signoff/iclevelshiftcells.toml
PDK_ROOT   ?= /opt/pdk
BUILD      := build
VENV       := .venv
PYTHON     := $(VENV)/bin/python
APT_NEEDS  := make patch rsync git python3 python3-venv

export PDK_ROOT
export TMPDIR ?= /tmp

GDS     := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF     := $(CELLS:%=$(BUILD)/lef/%.lef)
VERILOG := $(CELLS:%=$(BUILD)/verilog/%.v)
SOURCES := $(wildcard iclevelshift/*.py) cells/cells.toml

.PHONY: all build setup gds lef extract verilog views signoff test lock clean

all: build signoff

build: gds lef extract verilog

# SET-UP
setup: $(VENV)/.stamp

$(VENV)/.stamp: pyproject.toml
	@missing=""; for p in $(APT_NEEDS); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then \
	  echo "apt-get install$$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e '.[test]'
	@for tool in signoff magic netgen ngspice iverilog vvp klayout; do \
	  command -v $$tool >/dev/null || { echo "missing tool on PATH: $$tool"; exit 1; }; done
	touch $@

# VIEWS
gds: $(GDS)

.SECONDEXPANSION:
$(BUILD)/gds/%.gds: cells/$$*/$$*.py $(SOURCES) | setup
	$(PYTHON) -m iclevelshift.gds $* --out-dir $(BUILD)/gds

lef: $(LEF)

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds cells/cells.toml | setup
	$(PYTHON) -m iclevelshift.lef $* --gds-dir $(BUILD)/gds --out-dir $(BUILD)/lef

extract: $(GDS)
	signoff extract $(CONFIG) $(CELLS)

verilog: $(VERILOG)

$(BUILD)/verilog/%.v: cells/cells.toml $(SOURCES) | setup
	$(PYTHON) -m iclevelshift.verilog $* --out-dir $(BUILD)/verilog

# Copies the rebuilt views over the committed ones.
views: lef verilog
	cp $(LEF) lef/
	cp $(VERILOG) verilog/

# SIGN-OFF
signoff:
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# TESTS
test: setup
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
