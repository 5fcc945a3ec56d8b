# drawn output stage: GDS of out_stage and its plot

.PHONY: layout layout-plot

LAYOUT_GDS = build/layout/out_stage.gds
LAYOUT_PLOT = doc/plots/out_stage_layout.png

# Every product of `make layout`. The project's extracted netlist of out_stage is made from
# LAYOUT_GDS and joins this list.
LAYOUT_PRODUCTS = $(LAYOUT_GDS)

# KLayout's Python module is in the EDA tree's interpreter, not in $(PYTHON)
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

layout: $(LAYOUT_PRODUCTS)

$(LAYOUT_GDS): layout/out_stage.py layout/seg_out.py
	$(PYTHON) layout/out_stage.py $@

layout-plot: $(LAYOUT_GDS)
	@test -n "$(KLAYOUT_PYTHON)" || { echo "layout-plot: set PYTHON_EXE to a Python with the klayout module"; exit 1; }
	$(KLAYOUT_PYTHON) layout/plot_stage.py $(LAYOUT_GDS) $(LAYOUT_PLOT)
