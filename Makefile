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

# A whole-lane run holds about 3.2 GB, so at most six benches run at once.
SIGNOFF_JOBS ?= 6

signoff:
	signoff run -j $(SIGNOFF_JOBS) signoff/lane.toml

clean:
	rm -rf build

# the README's test command: pytest, then every sign-off configuration
check: rtl channels
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -ne 0 ]; then exit $$status; fi
	cat signoff/pending
	set -e; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run -j $(SIGNOFF_JOBS) $$config; \
	done
