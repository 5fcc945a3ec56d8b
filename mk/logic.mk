# lane logic: reset test and cocotb bench, synthesis check, calibration tables

.PHONY: logic logic-synth rtables rtables-synthetic

logic:
	$(PYTHON) -m voltlaunch.logicbench

logic-synth:
	$(PYTHON) -m voltlaunch.logicbench --synth

# R per trim code from the seg_out sweep at tt, ss and ff, into tests/cases
rtables:
	$(PYTHON) -m voltlaunch.rtables

rtables-synthetic:
	$(PYTHON) -m voltlaunch.rtables --synthetic
