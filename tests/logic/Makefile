ROOT := $(abspath ../..)
BUILD ?= $(ROOT)/build/logic/checks
RTL := $(addprefix $(ROOT)/rtl/,$(shell cat $(ROOT)/rtl/files.f))
IVERILOG_FLAGS := -g2012 -Wno-timescale

.PHONY: all lint synth reset track bench clean

all: lint synth reset track

lint:
	verilator --lint-only -Wall $(ROOT)/tests/logic/lint.vlt $(RTL) --top-module lane_ctrl

synth: | $(BUILD)
	printf 'read_slang %s --top lane_ctrl\nsynth -top lane_ctrl\ncheck -assert\nstat\n' "$(RTL)" > $(BUILD)/synth.ys
	yosys -q -l $(BUILD)/synth.log $(BUILD)/synth.ys > /dev/null
	@if grep -q '\$$_DLATCH' $(BUILD)/synth.log; then echo "latches inferred"; exit 1; fi
	@echo "synthesis of lane_ctrl: no errors, no latches"

reset: | $(BUILD)
	iverilog $(IVERILOG_FLAGS) -o $(BUILD)/reset.vvp -s reset_tb $(RTL) $(ROOT)/tests/logic/reset_tb.sv
	vvp -n $(BUILD)/reset.vvp | tee $(BUILD)/reset.log
	@grep -q '^unknown_outputs = 0$$' $(BUILD)/reset.log

# freq_track in the band_drift bench's harness, built as the bench builds it
track: | $(BUILD)
	iverilog $(IVERILOG_FLAGS) -o $(BUILD)/track_harness.vvp -s track_harness $(addprefix $(ROOT)/rtl/,sync_bit.sv sync_bundle.sv freq_track.sv) $(ROOT)/tests/logic/track_harness.sv

bench:
	cd $(ROOT) && python3 benches/logic.py

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
