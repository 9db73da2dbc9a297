PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := pfd cp loopcap ctrlforce ffdac bias delay_cell band_cap d2s div23 outgate
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist rtl logic-bench model-ramp swap-ladder test signoff loop clean

all: netlist rtl

# XSCHEM NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# LOGIC
rtl:
	$(MAKE) -C rtl

logic-bench:
	@$(MAKE) --no-print-directory -C rtl logic-bench

# BEHAVIOURAL LOOP
model-ramp:
	$(MAKE) -C model ramp

# Behavioural blocks swapped for transistors one at a time, at tt; about 40 CPU minutes.
swap-ladder:
	$(MAKE) -C model swap-ladder

# TESTS
# Both suites run even when the first fails, and the target fails if either did.
test: netlist
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(MAKE) --no-print-directory -C rtl test || status=1; \
	exit $$status

# SIGN-OFF
signoff: netlist
	signoff run signoff/pll.toml

loop: netlist
	signoff sim signoff/pll.toml loop --corner tt

clean:
	rm -rf build
