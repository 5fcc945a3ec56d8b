# RTL compile for the d_cosim wrapper
IVERILOG ?= iverilog
RTL_BUILD := build/rtl

.PHONY: rtl

rtl: $(RTL_BUILD)/lane_source.vvp

$(RTL_BUILD)/lane_source.vvp: tb/lane_source.sv rtl/tx_prbs.sv rtl/tx_ser32.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s lane_source -o $@ $^
