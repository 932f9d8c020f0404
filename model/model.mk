# ----------------------------------------------------------------------------
# model.mk: real-number converter model and its run harness
# ----------------------------------------------------------------------------
IVERILOG ?= iverilog
PYTHON   ?= python3

MODEL_SV := $(wildcard model/*.sv)

build/model/sar_adc_run.vvp: $(MODEL_SV) rtl/sar_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sar_adc_run -o $@ $^

# ideal converter for the logic bench, committed
tests/cases/model_ideal.txt: model/paramfile.py
	$(PYTHON) -c "from model import paramfile; paramfile.write('$@', paramfile.ideal(), \
		'ideal converter for the logic bench, written by make $@ from model.paramfile.ideal()')"
