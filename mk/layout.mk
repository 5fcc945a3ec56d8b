# drawn output stage: GDS of out_stage and its plot

.PHONY: layout layout-plot

LAYOUT_GDS = build/layout/out_stage.gds
LAYOUT_PLOT = doc/plots/out_stage_layout.png

MAGIC_NETLIST = build/extracted/out_stage.spice
LAYOUT_NETLIST = build/layout/out_stage_extracted.spice

# every product of `make layout`: the GDS, Magic's netlist of it and the project's netlist
LAYOUT_PRODUCTS = $(LAYOUT_GDS) $(LAYOUT_NETLIST)

# KLayout's Python module is in the EDA tree's interpreter, not in $(PYTHON)
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout: $(LAYOUT_PRODUCTS)

$(LAYOUT_GDS): layout/out_stage.py layout/seg_out.py
	$(PYTHON) layout/out_stage.py $@

# Magic's flat netlist, capacitance only, with the schematic's ports and net names
$(MAGIC_NETLIST): $(LAYOUT_GDS) spice/out_stage.spice spice/seg_out.spice
	signoff extract -D stage_netlist= signoff/out_stage.toml out_stage

# folded fingers, res_generic_po heads and bodies (voltlaunch/extracted.py)
$(LAYOUT_NETLIST): $(MAGIC_NETLIST) spice/seg_out.spice voltlaunch/extracted.py voltlaunch/polybody.py
	$(PYTHON) -m voltlaunch.extracted $(MAGIC_NETLIST) $@

layout-plot: $(LAYOUT_GDS)
	@test -n "$(KLAYOUT_PYTHON)" || { echo "layout-plot: set PYTHON_EXE to a Python with the klayout module"; exit 1; }
	$(KLAYOUT_PYTHON) layout/plot_stage.py $(LAYOUT_GDS) $(LAYOUT_PLOT)
