# ----------------------------------------------------------------------------
# ctrl.mk: controller build for d_cosim and its logic bench
# ----------------------------------------------------------------------------
IVERILOG ?= iverilog
VVP      ?= vvp

CTRL_RTL    := rtl/sar_ctrl.sv
CTRL_TB     := tests/ctrl/sar_ctrl_tb.sv
CTRL_MODEL  := model/sar_adc_model.sv
CTRL_PARAMS := tests/cases/model_ideal.txt

# ngspice's ivlng loads the first top-level module, so the controller is
# compiled alone with its root named.
build/ctrl/sar_ctrl.vvp: $(CTRL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sar_ctrl -o $@ $^

build/ctrl/sar_ctrl_tb.vvp: $(CTRL_TB) $(CTRL_MODEL) $(CTRL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sar_ctrl_tb -o $@ $^

# The bench prints its figures and ends with $finish even when checks fail,
# so the rule reads the figures to set its own status.
.PHONY: logic ctrl-test
logic: build/ctrl/sar_ctrl_tb.vvp $(CTRL_PARAMS)
	$(VVP) -n $< +params=$(CTRL_PARAMS) +noise=0 > build/ctrl/logic.log; status=$$?; \
	grep -v '^sar_adc_model: ' build/ctrl/logic.log; \
	test $$status -eq 0 && grep -qx 'failures = 0' build/ctrl/logic.log \
		&& grep -qx 'unknown_outputs = 0' build/ctrl/logic.log

ctrl-test: logic
