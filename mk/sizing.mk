# gm/ID, on-resistance and gate delay tables over corners
.PHONY: sizing

sizing:
	$(PYTHON) -m voltlaunch.sizing
