# matplotlib and pytest go into a virtual environment that sees the system's numpy, which the benches use
VENV := build/venv
PYTHON := $(VENV)/bin/python
RUN ?= build/signoff/lane
RUN_LABEL ?= signoff run signoff/lane.toml
RING_RUN ?= build/signoff/ring_core
RING_LABEL ?= signoff run signoff/ring_core.toml
CORNER ?= tt_1v20_27c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps channel lane model_params logic logic_checks flow ring_sweep ring_mismatch crossed test pytest signoff results plots clean

all: channel

deps: $(VENV)/installed build/verilator_runtime/version build/verilator_model/lane_closed.sha256

$(VENV)/installed:
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy matplotlib pytest
	touch $@

# Verilator's runtime, compiled once for every model build to link
build/verilator_runtime/version:
	python3 -c 'from surotor import lanemodel; lanemodel.build_runtime()'

# both model benches, built once for every characterisation at every corner; a bench whose
# sources differ from the stamped ones is built in its own run folder instead
build/verilator_model/lane_closed.sha256: build/verilator_runtime/version $(wildcard model/* rtl/*)
	python3 -c 'from surotor import lanemodel; lanemodel.build_models()'

channel: deps
	$(PYTHON) channel/rlgc.py --out build/channel/channel.sp

lane: deps all extract
	signoff sim signoff/lane.toml lane --corner $(CORNER)

# the typical-corner parameter file that the logic bench runs the model on
model_params: deps extract
	signoff sim signoff/lane.toml model --corner tt_1v20_27c --out build/model_params
	cp build/model_params/spec/model/tt_1v20_27c/model.params tests/cases/model_tt.params

logic:
	$(MAKE) -C tests/logic
	$(PYTHON) benches/logic.py

# the logic through the kit's OpenROAD flow into build/flow, as the flow bench runs it in a sign-off
flow:
	python3 benches/flow.py

ring_sweep: deps
	$(PYTHON) scripts/ring_sweep.py

# 30 mismatch samples of the clock path at tt, about 130 CPU minutes, of which CI runs two; the result is committed
ring_mismatch: deps extract
	signoff sim signoff/lane.toml ring_mismatch --corner tt_1v20_27c --samples 30 -j 2 --out build/ring_mismatch/samples
	$(PYTHON) scripts/ring_mismatch.py build/ring_mismatch/samples --write doc/ring_mismatch.txt

pytest: deps
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each into its own log, which is printed when all have ended
signoff: deps all extract
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config > build/logs/signoff-$$name.log 2>&1; echo $$? > build/logs/signoff-$$name.status ) & \
	done; \
	wait; \
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat build/logs/signoff-$$name.log; \
	    [ "$$(cat build/logs/signoff-$$name.status)" = 0 ] || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# the tests and lint run beside the sign-off, which takes the longest
test:
	$(MAKE) -j3 pytest logic_checks signoff

logic_checks:
	$(MAKE) -C tests/logic lint synth

# each block's shortest bench at the crossings of the ranges, once, outside CI; the printed results are committed
JOBS ?= 1
crossed: deps extract
	python3 scripts/crossed.py --out doc/crossed.txt --jobs $(JOBS)

# datasheet and README result tables from a sign-off run's values and logs
results: deps
	$(PYTHON) scripts/results_tables.py --run $(RUN) --label "$(RUN_LABEL)" --ring-run $(RING_RUN) --ring-label "$(RING_LABEL)" --rst doc/results.rst --readme README.md

plots: deps
	$(PYTHON) scripts/plot_channel.py --out doc/plots/channel.png
	$(PYTHON) scripts/plot_eye.py --run $(RUN)/spec/lane/tt_1v20_27c --out doc/plots/eye_tt.png
	$(PYTHON) scripts/plot_bathtub.py --run $(RUN)/spec/lane/tt_1v20_27c --out doc/plots/bathtub_tt.png
	$(PYTHON) scripts/plot_training.py --run $(RUN)/spec/model/tt_1v20_27c --out doc/plots/training_tt.png

# the ring core's GDS, drawn with the kit's PCells; it is built here and never committed
KLAYOUT_RUN := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
.PHONY: layout extract layout_png

layout:
	mkdir -p build/gds
	$(KLAYOUT_RUN) -r layout/ring_core.py -rd out=build/gds/ring_core.gds

# magic's netlist of the ring core, and the same with its parallel fingers joined, which the benches simulate
extract: layout
	signoff extract signoff/extract/ring_core.toml ring_core
	python3 -m surotor.netlist build/extracted/ring_core.spice build/extracted/ring_core.merged.spice

layout_png: layout
	$(KLAYOUT_RUN) -r scripts/plot_layout.py -rd gds=build/gds/ring_core.gds -rd out=doc/plots/ring_core_layout.png -rd width=1100

clean:
	rm -rf build
