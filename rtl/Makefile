IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator
YOSYS ?= yosys

BUILD := ../build/rtl
TESTS := ../tests/rtl
MODEL := ../model
CASES := ../tests/cases
CTRL_SOURCES := edge_counter.sv lock_detect.sv band_select.sv ctrl_sequencer.sv ctrl_regs.sv ff_code.sv pll_ctrl.sv
SOURCES := reset_sync.sv mash11.sv ramp_accum.sv $(CTRL_SOURCES)
TOPS := reset_sync mash11 ramp_accum $(CTRL_SOURCES:.sv=)
SYNTH_TOPS := ramp_accum pll_ctrl
BENCHES := tb_mash11 tb_ramp_accum tb_ff_code
MODELS := $(addprefix $(MODEL)/,pll_model_pkg.sv reference_model.sv pfd_model.sv pump_model.sv ffdac_model.sv \
          filter_model.sv vco_model.sv divider_model.sv outgate_model.sv pll_core_model.sv)

tb_mash11_SOURCES := mash11.sv
tb_ramp_accum_SOURCES := reset_sync.sv mash11.sv ramp_accum.sv
tb_ff_code_SOURCES := ff_code.sv

.PHONY: all lint synth test logic-bench params-test $(BENCHES:%=run-%) clean

all: lint synth

# LINT
lint:
	@for top in $(TOPS); do \
	  $(VERILATOR) --quiet --lint-only -Wall --top-module $$top $(SOURCES) || exit 1; \
	done
	@echo "verilator lint clean: $(TOPS)"

# SYNTHESIS CHECK
synth: | $(BUILD)
	@for top in $(SYNTH_TOPS); do \
	  $(YOSYS) -q -l $(BUILD)/synth_$$top.log -p "read_slang $(SOURCES) --top $$top; synth -top $$top; select -assert-none t:\$$_DLATCH*; check -assert" || exit 1; \
	done
	@echo "yosys synthesis clean, no latches: $(SYNTH_TOPS)"

# SELF-CHECKING BENCHES
# Every bench runs even when an earlier one fails, and the target fails if any did.
test: lint
	@status=0; \
	for bench in $(BENCHES); do \
	  $(MAKE) --no-print-directory run-$$bench || status=1; \
	done; \
	$(MAKE) --no-print-directory params-test || status=1; \
	exit $$status

$(BENCHES:%=run-%): run-%: | $(BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -I$(TESTS) -o $(BUILD)/$*.vvp $($*_SOURCES) $(TESTS)/$*.sv
	@$(VVP) -n $(BUILD)/$*.vvp > $(BUILD)/$*.log; status=$$?; \
	grep -v '\$$finish called' $(BUILD)/$*.log; \
	last=$$(tail -n 1 $(BUILD)/$*.log); \
	echo "$$last" | grep -Eq '^[0-9]+ passed, 0 failed$$' && [ $$status -eq 0 ] || { echo "$* failed" >&2; exit 1; }

# LOGIC BENCH
# Closed loop around the model on the tt parameters, band tables from the
# ss_hot and ff_cold parameters and from ff_cold at 125 C and 1.89 V, a ring
# that cannot reach its target, and the reset test. A failed check raises the
# count. A run that does not build, dies or ends without its summary stops the
# bench with an error.
LOGIC_RUNS := typical:tt corner:ss_hot corner:ff_cold corner:ff_cold_temp_125.0_vdd_1.89 \
              cal_fail:slow_ring cal_bounds:tt

logic-bench: | $(BUILD)
	@$(IVERILOG) -g2012 -Wall -Wno-timescale -I.. -o $(BUILD)/tb_logic.vvp $(MODELS) $(SOURCES) $(TESTS)/tb_logic.sv
	@$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(BUILD)/tb_reset.vvp $(SOURCES) $(TESTS)/tb_reset.sv
	@failures=0; \
	for run in $(LOGIC_RUNS); do \
	  scenario=$${run%%:*}; params=$${run##*:}; log=$(BUILD)/logic_$${scenario}_$$params.log; \
	  $(VVP) -n $(BUILD)/tb_logic.vvp +scenario=$$scenario +params=$(CASES)/model_$$params.params > $$log 2>&1 \
	    || { tail -n 20 $$log >&2; echo "logic run $$params did not finish" >&2; exit 1; }; \
	  summary=$$(grep -E '^checks [0-9]+ failed [0-9]+$$' $$log) \
	    || { tail -n 20 $$log >&2; echo "logic run $$params gave no summary" >&2; exit 1; }; \
	  grep -E '^(FAIL|failing case)' $$log | sed "s/^/$$params: /"; \
	  failures=$$((failures + $${summary##* })); \
	done; \
	$(VVP) -n $(BUILD)/tb_reset.vvp > $(BUILD)/logic_reset.log 2>&1 \
	  || { cat $(BUILD)/logic_reset.log >&2; echo "reset test did not finish" >&2; exit 1; }; \
	unknown=$$(grep -E '^unknown [0-9]+$$' $(BUILD)/logic_reset.log) \
	  || { cat $(BUILD)/logic_reset.log >&2; echo "reset test gave no summary" >&2; exit 1; }; \
	echo "failures = $$failures"; \
	echo "unknown_outputs = $${unknown##* }"

# PARAMETER READER
# The tt file must load, and every broken copy of it must stop the reader with
# a fatal error rather than a crash or a silent default.
params-test: | $(BUILD)/params
	@$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(BUILD)/tb_params.vvp $(MODEL)/pll_model_pkg.sv $(TESTS)/tb_params.sv
	@set -e; dir=$(BUILD)/params; good=$(CASES)/model_tt.params; \
	$(VVP) -n $(BUILD)/tb_params.vvp +params=$$good > $$dir/good.log 2>&1 \
	  || { cat $$dir/good.log >&2; echo "reader refused $$good" >&2; exit 1; }; \
	sed '/^c2 /d' $$good > $$dir/missing.params; \
	{ cat $$good; echo "c3 1e-12"; } > $$dir/unknown.params; \
	{ cat $$good; echo "c1 5e-11"; } > $$dir/repeated.params; \
	sed 's/^c1 .*/c1 6e-11x/' $$good > $$dir/garbled.params; \
	sed 's/^c1 .*/c1 6e-11 7e-11/' $$good > $$dir/two_values.params; \
	sed 's/^glide_band .*/glide_band 1.5/' $$good > $$dir/fractional_band.params; \
	sed 's/^vco_f_b2_p3 .*/vco_f_b2_p3 7e8/' $$good > $$dir/rising_band.params; \
	for name in missing unknown repeated garbled two_values fractional_band rising_band absent; do \
	  if $(VVP) -n $(BUILD)/tb_params.vvp +params=$$dir/$$name.params > $$dir/$$name.log 2>&1; then \
	    echo "reader accepted $$name.params" >&2; exit 1; \
	  fi; \
	  grep -q FATAL $$dir/$$name.log || { cat $$dir/$$name.log >&2; echo "reader crashed on $$name.params" >&2; exit 1; }; \
	done; \
	echo "parameter reader loads the tt file and refuses 8 broken ones"

$(BUILD)/params: | $(BUILD)
	mkdir -p $@

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
