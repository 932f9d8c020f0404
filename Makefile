# ----------------------------------------------------------------------------
# Makefile: devmono build, benches and tests
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/devmono.toml
CELLS   := sar_sampler sar_array sar_driver sar_comparator
CORNERS := tt ss_cold ff_hot
SEED    ?= 7

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all netlists test tt corners mc signoff clean
all: netlists build/ctrl/sar_ctrl.vvp

-include benches/include/ctrl.mk

# ---------------------------------------------------------------- netlists
netlists: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: cells/%.sch cells/%.sym scripts/netlist_cells.py
	$(PYTHON) scripts/netlist_cells.py $*

cells/sar_array.sch cells/sar_array.sym: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py

cells/sar_comparator.sch: scripts/gen_comparator.py
	$(PYTHON) scripts/gen_comparator.py

# ---------------------------------------------------------------- tests
test: all ctrl-test
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- sixteen-input test
tt: all
	$(PYTHON) -m benches.dc --corner tt

corners: all
	@for corner in $(CORNERS); do $(PYTHON) -m benches.dc --corner $$corner || exit 1; done

mc: all
	$(PYTHON) -m benches.dc --corner tt --seed $(SEED)

# ---------------------------------------------------------------- sign-off
signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
