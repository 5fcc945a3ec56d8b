# Channel ladders, generated and never committed
CHANNEL_DIR := build/channels
CHANNEL_FILES := $(foreach name,long short,$(CHANNEL_DIR)/chan_$(name).spice $(CHANNEL_DIR)/chan_$(name).s4p)

.PHONY: channels channel-plot channel-timing

channels: $(CHANNEL_FILES)

$(CHANNEL_FILES) &: voltlaunch/channels.py
	$(PYTHON) -m voltlaunch.channels --out $(CHANNEL_DIR)

# SDD21 plot in doc/plots, committed
channel-plot:
	$(PYTHON) -m voltlaunch.channels --out $(CHANNEL_DIR) --plot doc/plots/channel_loss.png

# CPU seconds of a 160 ns transient of each channel alone
channel-timing:
	$(PYTHON) -m voltlaunch.channels --out $(CHANNEL_DIR) --timing
