# FFE tap retiming on PRBS7, transistor bench and bit check at one corner
TAPS_BUILD := build/taps
TAPS_BENCH := benches/ffe_taps_prbs.sp
TAPS_CELLS := spice/tap_inv.spice spice/tap_latch.spice spice/tap_mux.spice spice/clkbuf.spice \
	spice/seg_sel.spice spice/predrv.spice \
	spice/levels/ffe_taps.spice
TAPS_KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

TAPS_CROSSINGS := taps-r5-ss_cold taps-r5-ff_hot_low taps-r5-ss_rc_low taps-r5-ff_rc_high

.PHONY: taps-r5 taps-r5-tt taps-r5-ss taps-r5-ff taps-r5-corners $(TAPS_CROSSINGS)

taps-r5: taps-r5-tt

taps-r5-corners: taps-r5-tt taps-r5-ss taps-r5-ff

# The deck gets its title line first, then the corner header, the kit cells and ours.
taps-r5-tt taps-r5-ss taps-r5-ff $(TAPS_CROSSINGS): taps-r5-%: $(TAPS_BENCH) $(TAPS_CELLS)
	@test -f "$(TAPS_KIT_CELLS)" || { echo "kit standard cells not found: $(TAPS_KIT_CELLS)"; exit 1; }
	mkdir -p $(TAPS_BUILD)/$*
	$(PYTHON) -c 'import sys; from voltlaunch.kit import corner_header; sys.stdout.write(corner_header(sys.argv[1]))' \
		$* > $(TAPS_BUILD)/$*/header.spice
	{ head -n 1 $(TAPS_BENCH); \
	  echo ".include header.spice"; \
	  echo ".include $(TAPS_KIT_CELLS)"; \
	  for cell in $(TAPS_CELLS); do echo ".include $(CURDIR)/$$cell"; done; \
	  tail -n +2 $(TAPS_BENCH); } > $(TAPS_BUILD)/$*/deck.cir
	rm -f $(TAPS_BUILD)/$*/ffe_taps_prbs.dat
	cd $(TAPS_BUILD)/$* && /usr/bin/time -f "ngspice_cpu_s = %U" -o cpu.txt ngspice -b deck.cir > ngspice.log 2>&1
	@if grep -qiE "^error|fatal|aborted|failed" $(TAPS_BUILD)/$*/ngspice.log; then \
	  grep -iE "^error|fatal|aborted|failed" $(TAPS_BUILD)/$*/ngspice.log; exit 1; fi
	@cat $(TAPS_BUILD)/$*/cpu.txt
	@grep -E "^[a-z_]+_pj_per_bit = " $(TAPS_BUILD)/$*/ngspice.log | sort -u
	@$(PYTHON) -m voltlaunch.tapcheck $(TAPS_BUILD)/$*/ffe_taps_prbs.dat > $(TAPS_BUILD)/$*/tapcheck.txt; \
	  status=$$?; cat $(TAPS_BUILD)/$*/tapcheck.txt; exit $$status
