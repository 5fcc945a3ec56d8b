.PHONY: margin-scan margin-scan-table tx-lane

# whole lane with the bench phases moved by +-100 ps (R6), about 7 lane runs
margin-scan:
	$(PYTHON) -m voltlaunch.scan --corner tt --step-ps 100 --workers 3

tx-lane:
	$(PYTHON) -m voltlaunch.lanegen spice/levels/tx_lane.spice

# the same table again from the waveforms that the last scan left in build/scan
margin-scan-table:
	$(PYTHON) -m voltlaunch.scan --corner tt --step-ps 100 --reuse

# eye of the last tt lane run that `make lane` left in build/signoff; SAMPLE_NS is the
# far-end sampling instant, the word-clock edge plus far_sample_ns
SAMPLE_NS ?= 35.297
eye-plot:
	$(PYTHON) -m voltlaunch.eyeplot build/signoff/lane.sim.lane_long/spec/lane_long/tt/lane.txt \
	    --sample-ns $(SAMPLE_NS) --caption "lane_long at tt, schematic, long channel" \
	    --out doc/plots/eye_long_tt.png
