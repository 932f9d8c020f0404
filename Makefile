# ----------------------------------------------------------------------------
# Makefile: devmono build, benches and tests
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/devmono.toml
CELLS   := $(basename $(notdir $(wildcard cells/*.sch)))

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: netlists
netlists: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: cells/%.sch cells/%.sym scripts/netlist_cells.py
	$(PYTHON) scripts/netlist_cells.py $*

cells/sar_array.sch cells/sar_array.sym: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py
