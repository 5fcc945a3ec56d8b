# voltlaunch build and benches
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all test lane signoff clean check

all:

include $(sort $(wildcard mk/*.mk))

test:
	$(PYTHON) -m pytest -q tests

lane:
	signoff sim signoff/lane.toml lane_long --corner tt

# Nine at once: the three lane runs (2.85 GB each), the three driver benches (2.23 GB) and
# three calibration runs (0.81 GB) hold about 18 GB. signoff shares -j among the faults, and
# with 6 the driver-bench fault ran its corners two at a time, which put CI near 120 minutes.
# Every deck waits in the memory ledger until the bookings of all benches leave room for it
# (voltlaunch/memory.py).
SIGNOFF_JOBS ?= 9

signoff:
	signoff run -j $(SIGNOFF_JOBS) signoff/lane.toml

clean:
	rm -rf build

# Jobs of the drawn stage's configuration, which runs beside the lane's: one bench at three
# corners, a 1.4 GB deck each, which waits in the memory ledger behind the lane's decks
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
