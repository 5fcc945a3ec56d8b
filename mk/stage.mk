# output stage alone: its AC bench on the schematic, and once more with the res_generic_po bodies

.PHONY: stage stage-bodies

STAGE_CORNER ?= tt

stage:
	signoff sim signoff/out_stage.toml stage_ac --corner $(STAGE_CORNER) --schematic

# for study only: the drawn stage's own netlist carries the bodies, the schematic does not
stage-bodies:
	$(PYTHON) -m voltlaunch.stage stage_ac --corner $(STAGE_CORNER) --poly-bodies --workdir build/stage/bodies
