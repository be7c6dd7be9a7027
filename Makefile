# Reuvix: benches, unit tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= loop

.PHONY: all loop loop-presets bench logic dj-fine test unit signoff lock clean

all: loop

# the closed loop on transistors at typical
loop:
	signoff sim signoff/reuvix.toml loop --corner $(CORNER)

# the loop bench's lock points, searched on the whole IP at each corner outside CI (about 40
# CPU-minutes a corner); writes model/loop_preset.py and records every search, a failure too
loop-presets:
	mkdir -p build/loop_presets doc/runs
	for corner in tt ss ff; do \
		signoff sim model/loop_presets.toml loop_search --corner $$corner -j 1 --out build/loop_presets/$$corner \
			> build/loop_presets/$$corner.log 2>&1 & \
	done; wait
	for corner in tt ss ff; do \
		echo "$$corner:"; grep -h "search:\|lock point:\|failed" build/loop_presets/$$corner/spec/loop_search/*/command.log; \
	done > doc/runs/loop-presets.txt
	$(PYTHON) model/bench.py write-presets build/loop_presets/tt build/loop_presets/ss build/loop_presets/ff

# one bench at one corner, e.g. make bench BENCH=osc_tune CORNER=ss
bench:
	signoff sim signoff/reuvix.toml $(BENCH) --corner $(CORNER)

test: unit signoff

# ctrl around the loop plant, and the reset test
logic:
	signoff sim signoff/reuvix.toml logic

# deterministic jitter at a 1.56 ps step, outside CI; the result is recorded, a failure too
dj-fine:
	mkdir -p doc/runs
	REUVIX_STEP_PS=1.5625 signoff sim signoff/reuvix.toml loop --corner tt -j 1 --out build/dj_fine \
		> doc/runs/loop-dj-fine-tt.txt 2>&1; echo "exit $$?" >> doc/runs/loop-dj-fine-tt.txt

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

lock:
	signoff lock

clean:
	rm -rf build
