# Reuvix: benches, unit tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= loop

.PHONY: all loop bench logic dj-fine test unit signoff lock clean

all: loop

# the closed loop on transistors at typical
loop:
	signoff sim signoff/reuvix.toml loop --corner $(CORNER)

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
