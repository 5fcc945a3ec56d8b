# model: stored FFE presets from the transistor pulses of tt, ss and ff

.PHONY: presets presets-again

presets:
	$(PYTHON) -m voltlaunch.presets --workdir build/presets

# the choice again from the pulse files of the last run, without simulating
presets-again:
	$(PYTHON) -m voltlaunch.presets --from-pulses build/presets
