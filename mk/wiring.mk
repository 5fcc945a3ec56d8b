# pad wiring of each leg and poly contact heads, from the drawn output stage

.PHONY: wiring

STAGE_GDS ?= build/layout/out_stage.gds

wiring:
	$(PYTHON) -m voltlaunch.wiring $(STAGE_GDS)
