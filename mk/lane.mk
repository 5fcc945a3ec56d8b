.PHONY: margin-scan margin-scan-table tx-lane eye-plot eye-plot-ss eye-plot-short-ss cm-skew-run cm-skew-table

# whole lane with the bench phases moved by +-100 ps (R6), 7 lane runs at MARGIN_CORNER, on the
# netlists of the sign-off benches (the extracted output stage), into doc/margin_scan_<corner>.md
MARGIN_CORNER ?= tt
MARGIN_WORKERS ?= 3

margin-scan:
	$(PYTHON) -m voltlaunch.scan --corner $(MARGIN_CORNER) --step-ps 100 --workers $(MARGIN_WORKERS) \
	    --command "make margin-scan MARGIN_CORNER=$(MARGIN_CORNER)"

tx-lane:
	$(PYTHON) -m voltlaunch.lanegen spice/levels/tx_lane.spice

# the same table again from the waveforms that the last scan left in build/scan
margin-scan-table:
	$(PYTHON) -m voltlaunch.scan --corner $(MARGIN_CORNER) --step-ps 100 --reuse \
	    --command "make margin-scan-table MARGIN_CORNER=$(MARGIN_CORNER)"

# eye of the last tt lane run that `make lane` left in build/signoff; SAMPLE_NS is the
# far-end sampling instant, the word-clock edge plus far_sample_ns
SAMPLE_NS ?= 35.297
eye-plot:
	$(PYTHON) -m voltlaunch.eyeplot build/signoff/lane.sim.lane_long/spec/lane_long/tt/lane.txt \
	    --sample-ns $(SAMPLE_NS) --caption "lane_long at tt, schematic, long channel" \
	    --out doc/plots/eye_long_tt.png

# the lane at tt with 5 ps of extra delay in leg N, beside a run without it (R7); both lane
# decks run at once, and the figures go to build/cmskew/result.txt
cm-skew-run:
	$(PYTHON) -m voltlaunch.cmskew --corner tt --skew-ps 5 --command "make cm-skew-run"

# the same figures again from the waveforms of the last run
cm-skew-table:
	$(PYTHON) -m voltlaunch.cmskew --corner tt --skew-ps 5 --reuse

# eye of the ss scan's nominal case (make margin-scan MARGIN_CORNER=ss at f82d105); the
# sampling instant is the word-clock edge plus half its 50 ps rise plus that case's far_sample_ns
EYE_SS_SAMPLE_NS ?= 35.547
eye-plot-ss:
	$(PYTHON) -m voltlaunch.eyeplot build/scan/ss/case0/lane.txt --sample-ns $(EYE_SS_SAMPLE_NS) \
	    --caption "lane_long at ss, extracted out_stage, other blocks schematic, long channel, nominal case of make margin-scan MARGIN_CORNER=ss at f82d105" \
	    --out doc/plots/eye_long_ss.png

# short-channel eye at ss from `signoff sim signoff/lane.toml lane_short --corner ss --out build/ls_ss`;
# the sampling instant is the word-clock edge's midpoint (16.737 ns) plus that run's far_sample_ns
EYE_SHORT_SS_SAMPLE_NS ?= 33.6306
eye-plot-short-ss:
	$(PYTHON) -m voltlaunch.eyeplot build/ls_ss/spec/lane_short/ss/lane.txt --sample-ns $(EYE_SHORT_SS_SAMPLE_NS) \
	    --caption "lane_short at ss, extracted out_stage, other blocks schematic, short channel, short preset, signoff sim at 33d3b24" \
	    --out doc/plots/eye_short_ss.png
