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

# far-end eyes at ss from the lane runs of a sign-off run, by default the last `make check` in
# build/signoff/lane/spec (EYE_RUN_DIR) named as EYE_RUN in the caption. Each run's sampling
# instant is the word-clock edge's midpoint (corner.word_time_ns) plus the far_sample_ns that it
# printed.
EYE_RUN_DIR ?= build/signoff/lane/spec
EYE_RUN ?= the last make check at $(shell git rev-parse --short HEAD)
WORD_TIME_NS = $(shell $(PYTHON) -c 'from voltlaunch import corner; print(corner.word_time_ns())')
eye_sample_ns = $(shell awk '/^far_sample_ns = / {print $(WORD_TIME_NS) + $$3}' $(EYE_RUN_DIR)/$(1)/ss/command.log)
eye-plot-ss:
	@test -n "$(call eye_sample_ns,lane_long)" || { echo "eye-plot-ss: no far_sample_ns in $(EYE_RUN_DIR)/lane_long/ss/command.log"; exit 1; }
	$(PYTHON) -m voltlaunch.eyeplot $(EYE_RUN_DIR)/lane_long/ss/lane.txt --sample-ns $(call eye_sample_ns,lane_long) \
	    --caption "lane_long at ss, extracted out_stage, other blocks schematic, long channel, long preset, $(EYE_RUN)" \
	    --out doc/plots/eye_long_ss.png

eye-plot-short-ss:
	@test -n "$(call eye_sample_ns,lane_short)" || { echo "eye-plot-short-ss: no far_sample_ns in $(EYE_RUN_DIR)/lane_short/ss/command.log"; exit 1; }
	$(PYTHON) -m voltlaunch.eyeplot $(EYE_RUN_DIR)/lane_short/ss/lane.txt --sample-ns $(call eye_sample_ns,lane_short) \
	    --caption "lane_short at ss, extracted out_stage, other blocks schematic, short channel, short preset, $(EYE_RUN)" \
	    --out doc/plots/eye_short_ss.png

# far-end crossing jitter of JITTER_BENCHES at JITTER_CORNERS of the sign-off run in EYE_RUN_DIR,
# named as EYE_RUN, into doc/jitter.md
.PHONY: jitter-table
JITTER_BENCHES ?= lane_long lane_short
JITTER_CORNERS ?= tt ss ff
jitter-table:
	$(PYTHON) -m voltlaunch.crossjitter $(EYE_RUN_DIR) --benches $(JITTER_BENCHES) --corners $(JITTER_CORNERS) \
	    --run "$(EYE_RUN)" --command "make jitter-table at $(shell git rev-parse --short HEAD)" --out doc/jitter.md
