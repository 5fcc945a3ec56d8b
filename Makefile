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

# the README's test command: pytest, then every sign-off configuration, each phase timed
check: rtl channels
	@echo "phase pytest started $$(date +%T)"
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -ne 0 ]; then exit $$status; fi
	@echo "phase pytest ended $$(date +%T)"
	cat signoff/pending
	set -e; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "phase $$config started $$(date +%T)"; \
	    signoff run -j $(SIGNOFF_JOBS) $$config; \
	    echo "phase $$config ended $$(date +%T)"; \
	    echo "CPU seconds and peak memory of each bench run of $$config:"; \
	    grep -rH --include=command.log -E '^(cpu_seconds|peak_memory_mb) =' \
	        build/signoff/$$(basename $$config .toml)/spec || echo "none printed"; \
	done
