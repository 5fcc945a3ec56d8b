# 2:1 mux tree on PRBS7 words into the taps, transistor bench and bit check at tt
MUXTREE_BUILD := build/muxtree
MUXTREE_BENCH := benches/muxtree_tran.sp
MUXTREE_CELLS := spice/clkbuf.spice spice/ser2.spice spice/levels/mux16to8.spice \
	spice/levels/mux8to4.spice spice/levels/mux4to2.spice \
	spice/tap_inv.spice spice/tap_latch.spice spice/tap_mux.spice spice/levels/ffe_taps.spice
MUXTREE_KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

MUXTREE_CROSSINGS := muxtree-ss_cold muxtree-ff_hot_low muxtree-ss_rc_low muxtree-ff_rc_high

.PHONY: muxtree muxtree-tt muxtree-ss muxtree-ff muxtree-corners $(MUXTREE_CROSSINGS)

muxtree: muxtree-tt

muxtree-corners: muxtree-tt muxtree-ss muxtree-ff

# The deck gets its title line first, then the corner header, the kit cells and ours.
muxtree-tt muxtree-ss muxtree-ff $(MUXTREE_CROSSINGS): muxtree-%: $(MUXTREE_BENCH) $(MUXTREE_CELLS)
	@test -f "$(MUXTREE_KIT_CELLS)" || { echo "kit standard cells not found: $(MUXTREE_KIT_CELLS)"; exit 1; }
	mkdir -p $(MUXTREE_BUILD)/$*
	$(PYTHON) -c 'import sys; from voltlaunch.kit import corner_header; sys.stdout.write(corner_header(sys.argv[1]))' \
		$* > $(MUXTREE_BUILD)/$*/header.spice
	{ head -n 1 $(MUXTREE_BENCH); \
	  echo ".include header.spice"; \
	  echo ".include $(MUXTREE_KIT_CELLS)"; \
	  for cell in $(MUXTREE_CELLS); do echo ".include $(CURDIR)/$$cell"; done; \
	  tail -n +2 $(MUXTREE_BENCH); } > $(MUXTREE_BUILD)/$*/deck.cir
	rm -f $(MUXTREE_BUILD)/$*/muxtree.dat
	cd $(MUXTREE_BUILD)/$* && ngspice -b deck.cir > ngspice.log 2>&1
	@if grep -qiE "^error|fatal|aborted|failed|too small" $(MUXTREE_BUILD)/$*/ngspice.log; then \
	  grep -iE "^error|fatal|aborted|failed|too small" $(MUXTREE_BUILD)/$*/ngspice.log; exit 1; fi
	@$(PYTHON) -m voltlaunch.muxcheck $(MUXTREE_BUILD)/$*/muxtree.dat > $(MUXTREE_BUILD)/$*/muxcheck.txt; \
	  status=$$?; cat $(MUXTREE_BUILD)/$*/muxcheck.txt; exit $$status
