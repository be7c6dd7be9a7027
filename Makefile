# Reuvix: benches, unit tests and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= loop

.PHONY: all loop loop-presets loop-place loop-step gmid amplitude-codes amplitude-startups corner-tables corner-tables-record settling settling-fit settling-fit-record settling-record bench logic dj-fine test unit signoff lock clean

all: loop

# the closed loop on transistors at typical
loop:
	signoff sim signoff/reuvix.toml loop --corner $(CORNER)

# the loop bench's lock points, searched on the whole IP at each corner outside CI (13 to 22
# CPU-minutes a corner from a stored point); writes model/loop_preset.py and records every search,
# a failure too.
# Each corner is written on its own, so a failed search leaves the others' lock points stored.
PRESET_CORNERS ?= tt ss ff
PRESET_RUNS ?= build/loop_presets

loop-presets:
	mkdir -p $(PRESET_RUNS) doc/runs
	for corner in $(PRESET_CORNERS); do \
		signoff sim model/loop_presets.toml loop_search --corner $$corner -j 1 --out $(PRESET_RUNS)/$$corner \
			> $(PRESET_RUNS)/$$corner.log 2>&1 & \
	done; wait
	{ echo "make loop-presets (model/bench.py search, bench loop_search of model/loop_presets.toml), schematic,"; \
	  echo "one 6.25 ps step, the whole IP with the amplitude code of model/amplitude_code.py stepped as ctrl steps it."; \
	  for corner in $(PRESET_CORNERS); do \
		echo "$$corner:"; logs=$$(ls $(PRESET_RUNS)/$$corner/spec/loop_search/*/command.log 2>/dev/null); \
		if [ -n "$$logs" ]; then grep -h "search:\|lock point:\|failed" $$logs | sed 's/^/  /'; \
		else echo "  no command.log"; fi; \
	  done; } > doc/runs/loop-presets.txt
	failed=0; for corner in $(PRESET_CORNERS); do \
		$(PYTHON) model/bench.py write-presets $(PRESET_RUNS)/$$corner || failed=1; \
	done; exit $$failed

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
	{ echo "make loop-place (model/bench.py place, bench loop_place of model/loop_presets.toml), schematic,"; \
	  echo "one 6.25 ps step, each corner's stored lock point on the whole IP at its stored amplitude code."; \
	  for corner in $(PLACE_CORNERS); do \
		echo "$$corner:"; sed 's/^/  /' $(PLACE_RUNS)/$$corner/spec/loop_place/$$corner/command.log \
			2>/dev/null || echo "  no command.log"; \
	  done; } > doc/runs/loop-place.txt
	failed=0; for corner in $(PLACE_CORNERS); do \
		$(PYTHON) model/bench.py write-presets $(PLACE_RUNS)/$$corner || failed=1; \
	done; exit $$failed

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

# The tables that benches keep by corner, found outside CI by osc_tune at every corner (about 5
# CPU-minutes a corner) with the amplitude DAC at calibration's code in each band: the least swing a
# side over the bands and vctl (benches/outbuf.py, benches/dividers.py) and the range
# (benches/dividers.py). The tables are copied from doc/runs/corner-tables.txt by hand. Each run
# keeps the code table it read, since model/amplitude_code.py is generated too.
TABLE_CORNERS ?= tt ss sc ff fh
TABLE_JOBS ?= 5
TABLE_RUNS ?= build/corner_tables

corner-tables:
	mkdir -p $(TABLE_RUNS) doc/runs
	printf '%s\n' $(TABLE_CORNERS) | xargs -P $(TABLE_JOBS) -I{} sh -c \
		'cp model/amplitude_code.py $(TABLE_RUNS)/amplitude_code_{}.py; \
		signoff sim signoff/reuvix.toml osc_tune --corner {} -j 1 --out $(TABLE_RUNS)/osc_tune_{} \
			> $(TABLE_RUNS)/osc_tune_{}.log 2>&1; echo "exit $$?" >> $(TABLE_RUNS)/osc_tune_{}.log'
	$(MAKE) corner-tables-record

corner-tables-record:
	{ echo "Runs behind benches/outbuf.py (SMALLEST_SWING) and benches/dividers.py (DRIVE, RANGE_GHZ),"; \
	  echo "schematic: bench osc_tune with the amplitude DAC at each band's calibrated code, in $(TABLE_RUNS)."; \
	  echo "swing_min_v is the least swing a side over the bands and the three vctl levels, and"; \
	  echo "cover_low_ghz and cover_high_ghz give the range. Written by make corner-tables-record."; \
	  for corner in $(TABLE_CORNERS); do \
		echo "$$corner:"; \
		echo "  codes: `grep -m 1 \"^    '$$corner':\" $(TABLE_RUNS)/amplitude_code_$$corner.py 2>&1`"; \
		sed 's/^/  /' $(TABLE_RUNS)/osc_tune_$$corner/spec/osc_tune/$$corner/command.log 2>&1 || echo "  no command.log"; \
		grep -h "^exit" $(TABLE_RUNS)/osc_tune_$$corner.log 2>&1 | sed 's/^/  /'; \
	  done; } > doc/runs/corner-tables.txt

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

# The amplitude code table, outside CI: osc_op's code search at each key (corner, or corner_cold
# and corner_hot at the other temperature end) and the stress search at the five corners. Writes
# model/amplitude_code.py, keeping entries the keys run here do not measure, and appends every run
# to doc/runs/amplitude-codes.txt, a failure too; ctrl's band weights and reset code follow it
# (model/amplitude_weights.py). Empty CODE_BANDS means all bands at the corners
# and bands 2 to 5 at the temperature ends; CODE_STRESS=no skips the stress search.
CODE_KEYS ?= tt ss sc ff fh tt_cold tt_hot ss_cold sc_hot ff_hot fh_cold
CODE_BANDS ?=
CODE_STRESS ?= yes
CODE_RUNS ?= build/amplitude_codes
CODE_JOBS ?= 3

amplitude-codes:
	mkdir -p $(CODE_RUNS) doc/runs
	$(PYTHON) benches/osc_op.py --codes --keys "$(CODE_KEYS)" --bands "$(CODE_BANDS)" --stress $(CODE_STRESS) \
		--runs $(CODE_RUNS) --jobs $(CODE_JOBS) --record doc/runs/amplitude-codes.txt
	$(PYTHON) model/amplitude_weights.py

# Calibration's whole climb from rest, outside CI (about 10 CPU-minutes a state at the slow
# corners): the weakest and the strongest state at each corner, from the reset code scaled to the
# band as ctrl starts it, the code stepped once a dwell by the deck's control script as ctrl's
# calibrator steps it. Appends every run to doc/runs/amplitude-startups.txt, a failure too.
STARTUP_KEYS ?= tt ss sc ff fh
STARTUP_STATES ?= weakest strongest
STARTUP_RUNS ?= build/amplitude_startups

amplitude-startups:
	mkdir -p $(STARTUP_RUNS) doc/runs
	$(PYTHON) benches/osc_op.py --startups --keys "$(STARTUP_KEYS)" --states "$(STARTUP_STATES)" \
		--runs $(STARTUP_RUNS) --jobs $(CODE_JOBS) \
		--record doc/runs/amplitude-startups.txt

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
