# tx_ctrl through the OpenROAD flow, with the sign-off figures from its reports

.PHONY: flow

flow:
	$(PYTHON) -m voltlaunch.flowbench
