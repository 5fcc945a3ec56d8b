.PHONY: margin-scan margin-scan-table tx-lane

# whole lane with the bench phases moved by +-100 ps (R6), about 7 lane runs
margin-scan:
	$(PYTHON) -m voltlaunch.scan --corner tt --step-ps 100 --workers 3

tx-lane:
	$(PYTHON) -m voltlaunch.lanegen spice/levels/tx_lane.spice

# the same table again from the waveforms that the last scan left in build/scan
margin-scan-table:
	$(PYTHON) -m voltlaunch.scan --corner tt --step-ps 100 --reuse
