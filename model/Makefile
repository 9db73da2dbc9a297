IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3

BUILD := ../build/model
PARAMS ?= ../tests/cases/model_tt.params
RTL := $(addprefix ../rtl/,reset_sync.sv mash11.sv ramp_accum.sv ff_code.sv)
MODELS := pll_model_pkg.sv reference_model.sv pfd_model.sv pump_model.sv ffdac_model.sv \
          filter_model.sv vco_model.sv divider_model.sv outgate_model.sv pll_core_model.sv
PLOT := ../doc/plots/ramp_model.png

.PHONY: ramp run figures plot ramp-down loop-numbers clean

# RAMP RUN
ramp: plot

run: $(BUILD)/loop_ramp.vvp
	$(VVP) -n $< +outdir=$(BUILD) +params=$(PARAMS)

figures: run
	$(PYTHON) ramp_measure.py --logs $(BUILD)

plot: figures
	$(PYTHON) plot_ramp.py --logs $(BUILD) --out $(PLOT)

# 800 TO 600 MHZ, FIGURES ONLY
ramp-down: $(BUILD)/loop_ramp.vvp | $(BUILD)/down
	$(VVP) -n $< +outdir=$(BUILD)/down +params=$(PARAMS) +down
	$(PYTHON) ramp_measure.py --logs $(BUILD)/down

$(BUILD)/loop_ramp.vvp: $(MODELS) $(RTL) loop_ramp_tb.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ $(MODELS) $(RTL) loop_ramp_tb.sv

# LOOP NUMBERS
loop-numbers:
	$(PYTHON) loop_numbers.py

$(BUILD) $(BUILD)/down:
	mkdir -p $@

clean:
	rm -rf $(BUILD)
