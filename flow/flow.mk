# ----------------------------------------------------------------------------
# flow.mk: controller place and route with its measurements
# ----------------------------------------------------------------------------
.PHONY: flow dff-power
flow:
	$(PYTHON) -m benches.flow

# one idle flip-flop in OpenSTA and ngspice, outside CI
dff-power:
	$(PYTHON) flow/dff_power.py
