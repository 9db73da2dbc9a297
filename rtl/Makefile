IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator
YOSYS ?= yosys

BUILD := ../build/rtl
TESTS := ../tests/rtl
SOURCES := reset_sync.sv mash11.sv ramp_accum.sv
TOPS := reset_sync mash11 ramp_accum
BENCHES := tb_mash11 tb_ramp_accum

tb_mash11_SOURCES := mash11.sv
tb_ramp_accum_SOURCES := reset_sync.sv mash11.sv ramp_accum.sv

.PHONY: all lint synth test $(BENCHES:%=run-%) clean

all: lint synth

# LINT
lint:
	@for top in $(TOPS); do \
	  $(VERILATOR) --quiet --lint-only -Wall --top-module $$top $(SOURCES) || exit 1; \
	done
	@echo "verilator lint clean: $(TOPS)"

# SYNTHESIS CHECK
synth: | $(BUILD)
	$(YOSYS) -q -l $(BUILD)/synth.log -p "read_slang $(SOURCES) --top ramp_accum; synth -top ramp_accum; select -assert-none t:\$$_DLATCH*; check -assert"
	@echo "yosys synthesis of ramp_accum clean, no latches"

# SELF-CHECKING BENCHES
# Every bench runs even when an earlier one fails, and the target fails if any did.
test: lint
	@status=0; \
	for bench in $(BENCHES); do \
	  $(MAKE) --no-print-directory run-$$bench || status=1; \
	done; \
	exit $$status

$(BENCHES:%=run-%): run-%: | $(BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(BUILD)/$*.vvp $($*_SOURCES) $(TESTS)/$*.sv
	@$(VVP) -n $(BUILD)/$*.vvp > $(BUILD)/$*.log; status=$$?; \
	grep -v '\$$finish called' $(BUILD)/$*.log; \
	last=$$(tail -n 1 $(BUILD)/$*.log); \
	echo "$$last" | grep -Eq '^[0-9]+ passed, 0 failed$$' && [ $$status -eq 0 ] || { echo "$* failed" >&2; exit 1; }

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
