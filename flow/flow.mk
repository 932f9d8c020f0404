# ----------------------------------------------------------------------------
# flow.mk: controller place and route with its measurements
# ----------------------------------------------------------------------------
.PHONY: flow
flow:
	$(PYTHON) -m benches.flow
