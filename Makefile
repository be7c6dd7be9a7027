# Reuvix: benches, unit tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= loop

.PHONY: all loop bench test unit signoff lock clean

all: loop

# the closed loop on transistors at typical
loop:
	signoff sim signoff/reuvix.toml loop --corner $(CORNER)

# one bench at one corner, e.g. make bench BENCH=osc_tune CORNER=ss
bench:
	signoff sim signoff/reuvix.toml $(BENCH) --corner $(CORNER)

test: unit signoff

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
