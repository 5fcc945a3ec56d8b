# driver: segment trim sweep at the corners and crossings, drv_out netlist and its transient

.PHONY: seg-sweep seg-sweep-contacts seg-cap drv-out drv-tran

seg-sweep:
	$(PYTHON) -m voltlaunch.trimsweep

# ss once more with every poly contact at the kit's high value, codes from the stored mean ratios
CONTACT_HIGH_OHM ?= 252

seg-sweep-contacts:
	$(PYTHON) -m voltlaunch.trimsweep --corners ss --rcontact $(CONTACT_HIGH_OHM) --stored-ratios \
	    --workdir build/driver/trimsweep_contacts

SEG_CAP_CORNERS ?= tt ss ff

seg-cap:
	$(PYTHON) -m voltlaunch.segcap --corners $(SEG_CAP_CORNERS)

drv-out:
	$(PYTHON) -m voltlaunch.drvgen spice/levels/drv_out.spice spice/out_stage.spice

# at another corner or crossing with DRV_CORNER=ss_cold; the codes are swept and calibrated there first
DRV_CORNER ?= tt
DRV_TRAN_BUILD ?= build/driver/drv_tran

drv-tran:
	$(PYTHON) -m voltlaunch.trimsweep --drv-tran --corner $(DRV_CORNER) --workdir $(DRV_TRAN_BUILD)/$(DRV_CORNER)
