PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HOST_PYTHON ?= python3

VENV := $(CURDIR)/build/venv
VENV_READY := $(VENV)/installed
PYTHON := $(VENV)/bin/python
# Command benches call python3, so the environment's bin goes first for every signoff call.
WITH_VENV := PATH="$(VENV)/bin:$$PATH"

CELLS := pfd cp loopcap ctrlforce ffdac bias delay_cell band_cap band_decode d2s div23 mmd_retime mmd_bypass mmd_driver outgate
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VCO_CELLS := bias delay_cell band_cap band_decode
LADDER_LAST ?= 5

.PHONY: all netlist venv rtl logic-bench model-ramp swap-ladder test signoff loop layout extract layout-plot clean

all: netlist layout extract rtl

# PYTHON ENVIRONMENT
venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	@rm -rf $(VENV)
	@$(HOST_PYTHON) -m venv $(VENV) || { echo "$(HOST_PYTHON) -m venv failed: install the venv module (Debian: apt-get install python3-venv)" >&2; exit 1; }
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# XSCHEM NETLISTS
netlist: $(NETLISTS) build/netlist/vco.spice

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# the drawn vco's schematic: its level and its leaves in one file
build/netlist/vco.spice: spice/vco.spice $(VCO_CELLS:%=build/netlist/%.spice)
	@cat $^ > $@

# LOGIC
rtl:
	$(MAKE) -C rtl

logic-bench:
	@$(MAKE) --no-print-directory -C rtl logic-bench

# BEHAVIOURAL LOOP
model-ramp: $(VENV_READY)
	$(MAKE) -C model ramp PYTHON=$(PYTHON)

# Behavioural blocks swapped for transistors one at a time, at tt; about 40 CPU minutes.
swap-ladder: netlist $(VENV_READY)
	$(PYTHON) benches/swap_ladder.py --folder build/swap_ladder --pdk-root $(PDK_ROOT) --last $(LADDER_LAST)

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/vco.gds

build/layout/vco.gds: layout/vco.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco.tcl < /dev/null
	@test -s $@ || { echo "magic wrote no $@" >&2; exit 1; }

# The drawn vco as signoff extracts it (capacitance only, schematic net names), with each
# transistor's fingers folded into one instance for the benches.
extract: build/extracted/vco_folded.spice

build/extracted/vco_folded.spice: build/layout/vco.gds build/netlist/vco.spice layout/merge_fingers.py
	signoff extract signoff/vco.toml vco
	$(HOST_PYTHON) layout/merge_fingers.py build/extracted/vco.spice $@

# The layout's picture in doc/plots, drawn by KLayout's Python module ($PYTHON_EXE has it).
layout-plot: build/layout/vco.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/vco.gds doc/plots/vco_layout.png

# TESTS
# Both suites run even when the first fails, and the target fails if either did.
test: netlist $(VENV_READY)
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(MAKE) --no-print-directory -C rtl test || status=1; \
	exit $$status

# SIGN-OFF
# Both configurations run even when the first fails, and the target fails if either did.
signoff: netlist extract $(VENV_READY)
	@status=0; \
	$(WITH_VENV) signoff run signoff/vco.toml || status=1; \
	$(WITH_VENV) signoff run signoff/pll.toml || status=1; \
	exit $$status

loop: netlist extract $(VENV_READY)
	$(WITH_VENV) signoff sim signoff/pll.toml loop --corner tt

clean:
	rm -rf build
