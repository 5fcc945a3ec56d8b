# voltlaunch build and benches
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all test lane signoff clean check

all:

include $(sort $(wildcard mk/*.mk))

test:
	$(PYTHON) -m pytest -q tests

# the drawn stage and its netlist are the cell that lane_long simulates (signoff/lane.toml), so a
# fresh clone builds them first, with the RTL image and the channels
lane: layout rtl channels
	signoff sim signoff/lane.toml lane_long --corner tt

# Every bench at once: three corners of lane_long, lane_short, blocks and cal, and the logic
# and flow benches. Their decks wait in the memory ledger (voltlaunch/memory.py) for a core and
# for memory, the short benches' decks first. In the CI run of 7cefaa5 a lane deck peaked at
# 0.25 GB and a driver deck at 0.23 GB, so the cores set how many run at once and fewer jobs
# would only hold the short benches back. signoff shares -j among the faults.
SIGNOFF_JOBS ?= 14

signoff:
	signoff run -j $(SIGNOFF_JOBS) signoff/lane.toml

clean:
	rm -rf build

# Jobs of the drawn stage's configuration, which runs beside the lane's: one bench at three
# corners, whose AC deck peaked at 0.30 GB in the CI run of 7cefaa5 and goes ahead of the lane's
# decks in the memory ledger
STAGE_JOBS ?= 3
CHECK_LOG := build/check
LATER_CONFIGS = $(filter-out %.limits.toml signoff/lane.toml signoff/out_stage.toml,$(wildcard signoff/*.toml))

# The README's test command: pytest, then every sign-off configuration, each phase timed.
# The drawn stage starts together with the lane and keeps its output in a log until both have
# ended; any other configuration runs after them. Every phase runs, and check fails if any failed.
check: rtl channels layout
	@echo "phase pytest started $$(date +%T)"
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -ne 0 ]; then exit $$status; fi
	@echo "phase pytest ended $$(date +%T)"
	cat signoff/pending
	mkdir -p $(CHECK_LOG)
	phase() { \
	    echo "phase $$1 started $$(date +%T)"; \
	    if [ -n "$$3" ]; then signoff run -j $$2 $$1 > $$3 2>&1; else signoff run -j $$2 $$1; fi; \
	    status=$$?; \
	    echo "phase $$1 ended $$(date +%T)"; \
	    return $$status; \
	}; \
	costs() { \
	    echo "CPU seconds and peak memory of each bench run of $$1:"; \
	    grep -rH --include=command.log -E '^(cpu_seconds|peak_memory_mb) =' \
	        build/signoff/$$(basename $$1 .toml)/spec || echo "none printed"; \
	}; \
	failed=0; \
	phase signoff/lane.toml $(SIGNOFF_JOBS) & lane=$$!; \
	phase signoff/out_stage.toml $(STAGE_JOBS) $(CHECK_LOG)/out_stage.log & stage=$$!; \
	wait $$lane || failed=1; \
	wait $$stage || failed=1; \
	costs signoff/lane.toml; \
	echo "signoff/out_stage.toml:"; cat $(CHECK_LOG)/out_stage.log; \
	costs signoff/out_stage.toml; \
	for config in $(LATER_CONFIGS); do \
	    phase $$config $(SIGNOFF_JOBS) || failed=1; \
	    costs $$config; \
	done; \
	exit $$failed
