# driver bench and tap pulses

.PHONY: blocks blocks-corners pulses

blocks:
	signoff sim signoff/lane.toml blocks --corner tt

blocks-corners:
	set -e; for corner in tt ss ff; do signoff sim signoff/lane.toml blocks --corner $$corner; done

# tap pulses of both channels at calibrated codes, outside the sign-off command
PULSE_CORNER ?= tt
pulses:
	$(PYTHON) -m voltlaunch.pulses $(PULSE_CORNER) short
	$(PYTHON) -m voltlaunch.pulses $(PULSE_CORNER) long
