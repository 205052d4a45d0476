# The logic through the stock OpenROAD flow, outside sign-off, in build/flow/
.PHONY: flow
flow:
	$(PYTHON) benches/flow/flow.py --out build/flow
