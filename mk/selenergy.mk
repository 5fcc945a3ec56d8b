# energy of the selectors and predrivers apart from the output stage, PRBS7 with the long preset

.PHONY: sel-energy

SEL_ENERGY_CORNER ?= tt

sel-energy: $(LAYOUT_NETLIST)
	$(PYTHON) -m voltlaunch.selenergy --corner $(SEL_ENERGY_CORNER) --workdir build/energy
