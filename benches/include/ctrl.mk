# ----------------------------------------------------------------------------
# ctrl.mk: controller build for d_cosim and its testbench
# ----------------------------------------------------------------------------
IVERILOG ?= iverilog
VVP      ?= vvp

CTRL_RTL := rtl/sar_ctrl.sv
CTRL_TB  := tests/ctrl/sar_ctrl_tb.sv

# ngspice's ivlng loads the first top-level module, so the controller is
# compiled alone with its root named.
build/ctrl/sar_ctrl.vvp: $(CTRL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sar_ctrl -o $@ $^

build/ctrl/sar_ctrl_tb.vvp: $(CTRL_TB) $(CTRL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sar_ctrl_tb -o $@ $^

.PHONY: ctrl-test
ctrl-test: build/ctrl/sar_ctrl_tb.vvp
	$(VVP) -n $<
