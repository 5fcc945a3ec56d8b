# model: stored FFE presets from the transistor pulses of tt, ss and ff

.PHONY: presets presets-again

presets:
	$(PYTHON) -m voltlaunch.presets --workdir build/presets

# the choice again from the pulse files of the last run, without simulating
presets-again:
	$(PYTHON) -m voltlaunch.presets --from-pulses build/presets

# Bathtub of the stored long preset (rtl/tx_presets.svh) at ss from the long-channel pulses of
# `make pulses`, which run first when their file is missing (one driver deck in the memory ledger).
# BATHTUB_PULSES may name another pulse file of the long channel at ss, such as the one a
# lane_long run leaves, with BATHTUB_FROM saying where it came from.
BATHTUB_PULSES ?= build/pulses/ss/pulses_long.txt
BATHTUB_FROM ?= transistor pulses of the schematic (ffe_taps and drv_out with the schematic out_stage) \
    at the calibrated trim codes, from make pulses PULSE_CORNER=ss PULSE_CHANNELS=long
BATHTUB_COMMIT = $(shell git rev-parse --short HEAD)
BATHTUB_CAPTION = Model estimate (voltlaunch.model.bathtub) of the stored long preset, pre 0, main 16, \
    post -8, on the long channel at ss, from $(BATHTUB_FROM), 2 ps RMS random jitter and 2 mV RMS \
    noise, threshold 0 V, statistical over random data. make bathtub at $(BATHTUB_COMMIT): \
    python3 -m voltlaunch.bathtub $(BATHTUB_PULSES) --preset 0 16 8 0.

.PHONY: bathtub

bathtub: $(BATHTUB_PULSES)
	$(PYTHON) -m voltlaunch.bathtub $(BATHTUB_PULSES) --preset 0 16 8 0 \
	    --caption "$(BATHTUB_CAPTION)" --out doc/plots/bathtub_long_ss.png

$(BATHTUB_PULSES):
	$(MAKE) pulses PULSE_CORNER=ss PULSE_CHANNELS=long
