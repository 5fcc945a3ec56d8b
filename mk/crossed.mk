# each block's shortest bench at the four crossings of the kit and at tt, into doc/crossed_corners.md
.PHONY: crossed-corners crossed-muxtree crossed-taps crossed-seg crossed-drv crossed-cal crossed-page

crossed-corners:
	$(PYTHON) -m voltlaunch.crossed all

crossed-muxtree:
	$(PYTHON) -m voltlaunch.crossed muxtree

crossed-taps:
	$(PYTHON) -m voltlaunch.crossed taps

crossed-seg:
	$(PYTHON) -m voltlaunch.crossed seg

crossed-drv:
	$(PYTHON) -m voltlaunch.crossed drv

crossed-cal:
	$(PYTHON) -m voltlaunch.crossed cal

# the page again from the results that the last runs left in build/crossed
crossed-page:
	$(PYTHON) -m voltlaunch.crossed
