# Reuvix: benches, unit tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= loop

.PHONY: all loop loop-presets loop-place loop-step gmid corner-tables corner-tables-record settling settling-fit settling-fit-record settling-record bench logic dj-fine test unit signoff lock clean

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

# refd placed on bbpd's flip in place on each corner's stored lock point (about 20 CPU-minutes a
# corner, outside CI): the lock-point run, refdel's table and the detector decks driven by the run's
# own refd and div16; updates model/loop_preset.py and records every run, a failure too
PLACE_CORNERS ?= tt ss ff
PLACE_RUNS ?= build/loop_place

loop-place:
	mkdir -p $(PLACE_RUNS) doc/runs
	for corner in $(PLACE_CORNERS); do \
		signoff sim model/loop_presets.toml loop_place --corner $$corner -j 1 --out $(PLACE_RUNS)/$$corner \
			> $(PLACE_RUNS)/$$corner.log 2>&1 & \
	done; wait
	for corner in $(PLACE_CORNERS); do \
		echo "$$corner:"; sed 's/^/  /' $(PLACE_RUNS)/$$corner/spec/loop_place/$$corner/command.log; \
	done > doc/runs/loop-place.txt
	$(PYTHON) model/bench.py write-presets $(addprefix $(PLACE_RUNS)/,$(PLACE_CORNERS))

# the transistor loop's response to a 20 ps step after ten settled cycles, as the architecture's
# loop run defines it (about 30 CPU-minutes a corner, outside CI); records its runs, a failure too
STEP_CORNERS ?= tt
STEP_RUNS ?= build/loop_step

loop-step:
	mkdir -p $(STEP_RUNS) doc/runs
	for corner in $(STEP_CORNERS); do \
		signoff sim model/loop_presets.toml loop_step --corner $$corner -j 1 --out $(STEP_RUNS)/$$corner \
			> $(STEP_RUNS)/$$corner.log 2>&1 & \
	done; wait
	for corner in $(STEP_CORNERS); do \
		echo "$$corner:"; sed 's/^/  /' $(STEP_RUNS)/$$corner/spec/loop_step/$$corner/command.log; \
	done > doc/runs/loop-step.txt

# The tables that benches keep by corner, found at sc and fh outside CI (25 to 35 CPU-minutes a
# corner): osc_op's start-up gives the amplitude presets, then osc_op's band runs give the least
# swing (benches/outbuf.py, benches/dividers.py) and osc_tune the range (benches/dividers.py). The
# tables are copied from doc/runs/corner-tables.txt by hand; model/amplitude_preset.py is written.
# fh's start-up never settles, so its presets aim at FH_SWING, the swing that ff settles at.
FH_SWING ?= 0.1744
TABLE_RUNS ?= build/corner_tables

corner-tables:
	mkdir -p $(TABLE_RUNS) doc/runs
	for corner in sc fh; do \
		signoff sim signoff/reuvix.toml osc_op --corner $$corner -j 1 --out $(TABLE_RUNS)/start_$$corner \
			> $(TABLE_RUNS)/start_$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) benches/osc_op.py --preset $(TABLE_RUNS)/start_sc > $(TABLE_RUNS)/preset_sc.log 2>&1; \
		echo "exit $$?" >> $(TABLE_RUNS)/preset_sc.log
	$(PYTHON) benches/osc_op.py --preset $(TABLE_RUNS)/start_fh --target $(FH_SWING) > $(TABLE_RUNS)/preset_fh.log 2>&1; \
		echo "exit $$?" >> $(TABLE_RUNS)/preset_fh.log
	for corner in sc fh; do for bench in osc_op osc_tune; do \
		signoff sim signoff/reuvix.toml $$bench --corner $$corner -j 1 --out $(TABLE_RUNS)/$${bench}_$$corner \
			> $(TABLE_RUNS)/$${bench}_$$corner.log 2>&1 & \
	done; done; wait
	$(MAKE) corner-tables-record

corner-tables-record:
	for corner in sc fh; do \
		echo "$$corner:"; \
		echo "  osc_op start-up:"; sed 's/^/    /' $(TABLE_RUNS)/start_$$corner/spec/osc_op/$$corner/command.log; \
		echo "  preset search:"; grep -v " code " $(TABLE_RUNS)/preset_$$corner.log | sed 's/^/    /'; \
		for bench in osc_op osc_tune; do \
			echo "  $$bench:"; sed 's/^/    /' $(TABLE_RUNS)/$${bench}_$$corner/spec/$$bench/$$corner/command.log; \
		done; \
	done > doc/runs/corner-tables.txt

# gm/ID of the oscillator's devices at their operating points, which the core's capacitor ratio
# and sizes were chosen from, at every corner, outside CI; records its output, a failure too
GMID_RUNS ?= build/gmid

gmid:
	mkdir -p $(GMID_RUNS) doc/runs
	signoff sim benches/sweeps.toml gmid --corner tt,ss,sc,ff,fh -j 1 --out $(GMID_RUNS)/sim > $(GMID_RUNS)/gmid.log 2>&1; \
		echo "exit $$?" >> $(GMID_RUNS)/gmid.log
	{ echo "make gmid (benches/gmid.py, bench gmid of benches/sweeps.toml), schematic: osc_core alone at its"; \
	  echo "operating point with the bench's tail current, then an ac run of the core's conductance."; \
	  for corner in tt ss sc ff fh; do \
		echo "$$corner:"; sed 's/^/  /' $(GMID_RUNS)/sim/spec/gmid/$$corner/command.log; \
	  done; } > doc/runs/gmid.txt
	grep "^exit" $(GMID_RUNS)/gmid.log >> doc/runs/gmid.txt

# the loop's settling run with the behavioural oscillator and dividers, e.g. make settling CORNER=ss
settling:
	signoff sim model/settling.toml settling --corner $(CORNER) -j 1

# The settling run's fit, outside CI (about 4 CPU-minutes a corner): the injection bench at tt, ss
# and ff. Writes model/settling_fit.py and records every run in doc/runs/settling-fit.txt; the lock
# point's part of the fit comes from model/loop_preset.py (make loop-place).
SETTLING_RUNS ?= build/settling_fit

settling-fit:
	mkdir -p $(SETTLING_RUNS) doc/runs
	for corner in tt ss ff; do \
		signoff sim signoff/reuvix.toml injection --corner $$corner -j 1 --out $(SETTLING_RUNS)/inj_$$corner \
			> $(SETTLING_RUNS)/inj_$$corner.log 2>&1 & \
	done; wait
	$(MAKE) settling-fit-record

settling-fit-record:
	$(PYTHON) model/settling.py fit $(SETTLING_RUNS)
	for corner in tt ss ff; do \
		echo "$$corner:"; \
		echo "  injection ($(SETTLING_RUNS)/inj_$$corner):"; \
		sed 's/^/    /' $(SETTLING_RUNS)/inj_$$corner/spec/injection/$$corner/command.log; \
	done > doc/runs/settling-fit.txt

# the settling run at tt, ss and ff, outside CI (about 10 CPU-minutes a corner); records its runs,
# a failure too
SETTLED_RUNS ?= build/settling

settling-record:
	mkdir -p $(SETTLED_RUNS) doc/runs
	for corner in tt ss ff; do \
		signoff sim model/settling.toml settling --corner $$corner -j 1 --out $(SETTLED_RUNS)/$$corner \
			> $(SETTLED_RUNS)/$$corner.log 2>&1 & \
	done; wait
	for corner in tt ss ff; do \
		echo "$$corner:"; sed 's/^/  /' $(SETTLED_RUNS)/$$corner/spec/settling/$$corner/command.log; \
	done > doc/runs/settling.txt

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

# as many runs at once as there are cores: eight copies of one bench cost about 1.3 times the CPU of
# one each, and the whole sign-off at three at once (221 CPU-minutes) was no cheaper than at six
SIGNOFF_JOBS ?= $(shell nproc)

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(SIGNOFF_JOBS) || exit 1; \
	done

lock:
	signoff lock

clean:
	rm -rf build
