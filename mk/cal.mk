# calibration front end: transistor loop, replica codes, training trace and mismatch at ss and ff

.PHONY: cal cal-codes cal-trace cal-mismatch cmp-offset

# mismatch samples at once, 0.8 GB and one core each
CAL_JOBS ?= 4

cal:
	$(PYTHON) -m voltlaunch.calfront cal --corner tt

cal-codes:
	$(PYTHON) -m voltlaunch.calfront codes --corner tt

cal-trace:
	$(PYTHON) -m voltlaunch.calfront trace

cal-mismatch:
	$(PYTHON) -m voltlaunch.calfront mismatch --corners ss ff --jobs $(CAL_JOBS)

cmp-offset:
	$(PYTHON) -m voltlaunch.calfront offset --corner tt
