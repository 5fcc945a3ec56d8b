# driver bench and tap pulses

.PHONY: blocks blocks-corners pulses

blocks:
	signoff sim signoff/lane.toml blocks --corner tt

blocks-corners:
	set -e; for corner in tt ss ff; do signoff sim signoff/lane.toml blocks --corner $$corner; done

# tap pulses of both channels at calibrated codes, outside the sign-off command
PULSE_CORNER ?= tt
PULSE_CHANNELS ?= short long
pulses:
	set -e; for channel in $(PULSE_CHANNELS); do \
	    $(PYTHON) -m voltlaunch.pulses $(PULSE_CORNER) $$channel; \
	done
