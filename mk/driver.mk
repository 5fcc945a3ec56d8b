# driver: segment trim sweep at the corners and crossings, drv_out netlist and its transient

.PHONY: seg-sweep drv-out drv-tran

seg-sweep:
	$(PYTHON) -m voltlaunch.trimsweep

drv-out:
	$(PYTHON) -m voltlaunch.drvgen spice/levels/drv_out.spice

drv-tran:
	$(PYTHON) -m voltlaunch.trimsweep --drv-tran
