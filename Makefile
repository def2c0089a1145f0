PYTHON ?= python3
CORNER ?= tt_1v20_27c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps channel lane ring_sweep test pytest signoff plots clean

all: channel

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy matplotlib pytest

channel:
	$(PYTHON) channel/rlgc.py --out build/channel/channel.sp
	cmp build/channel/channel.sp channel/channel.sp

lane: deps all
	signoff sim signoff/lane.toml lane --corner $(CORNER)

ring_sweep: deps
	$(PYTHON) scripts/ring_sweep.py

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps all
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: pytest signoff

plots:
	$(PYTHON) scripts/plot_channel.py --out doc/plots/channel.png
	$(PYTHON) scripts/plot_eye.py --run build/signoff/lane.sim.lane/spec/lane/tt_1v20_27c --out doc/plots/eye_tt.png

clean:
	rm -rf build
