# ----------------------------------------------------------------------------
# Makefile: devmono build, benches and tests
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/devmono.toml
CELLS   := sar_sampler sar_array sar_driver sar_comparator
CORNERS := tt ss_cold ff_hot
DRAWN   := sar_comparator sar_sampler
MAGICRC  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export PYTHON_EXE ?= /opt/eda/bin/python
SEED    ?= 7

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all netlists test tt corners mc over-range short-reset crossings signoff clean layout pex pex-sim rules pictures plots model sndr weights dnl
all: netlists layout build/ctrl/sar_ctrl.vvp build/model/sar_adc_run.vvp

-include benches/include/ctrl.mk
-include model/model.mk
-include flow/flow.mk

# ---------------------------------------------------------------- netlists
netlists: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: cells/%.sch cells/%.sym scripts/netlist_cells.py
	$(PYTHON) scripts/netlist_cells.py $*

cells/sar_array.sch cells/sar_array.sym: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py

# ---------------------------------------------------------------- layout
layout: $(DRAWN:%=build/layout/%.gds) build/layout/sar_sampler_well.spice

define draw
	@mkdir -p build/layout
	rm -f build/layout/$(1).gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$(1).tcl </dev/null > $(1).magic.log 2>&1 || { tail -20 $(1).magic.log; exit 1; }
	@test -s build/layout/$(1).gds || { echo "layout: magic wrote no build/layout/$(1).gds"; tail -20 build/layout/$(1).magic.log; exit 1; }
endef

build/layout/%.gds: layout/%.tcl
	$(call draw,$*)

# The sampler's script also writes its boost n-well for the benches, so a
# missing well file reruns it.
build/layout/sar_sampler.gds build/layout/sar_sampler_well.spice &: layout/sar_sampler.tcl
	rm -f build/layout/sar_sampler_well.spice
	$(call draw,sar_sampler)
	@test -s build/layout/sar_sampler_well.spice || { echo "layout: magic wrote no build/layout/sar_sampler_well.spice"; exit 1; }

pex: layout netlists
	@for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	$(PYTHON) -m measure.pairs build/extracted/sar_comparator.spice inp/inn din/dip lp/ln

pex-sim: layout netlists
	@for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done

rules: layout
	$(PYTHON_EXE) scripts/layout_rules.py $(DRAWN:%=build/layout/%.gds)

pictures: layout
	@for cell in $(DRAWN); do $(PYTHON_EXE) scripts/layout_picture.py build/layout/$$cell.gds doc/$$cell.png || exit 1; done

# datasheet curves, from the run folders of the last signoff run
plots:
	$(PYTHON) scripts/plots.py --run build/signoff/devmono --out doc

# ---------------------------------------------------------------- tests
test: all ctrl-test
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- sixteen-input test
tt: all pex
	$(PYTHON) -m benches.dc --corner tt

corners: all pex
	@for corner in $(CORNERS); do $(PYTHON) -m benches.dc --corner $$corner || exit 1; done

mc: all pex
	$(PYTHON) -m benches.dc --corner tt --seed $(SEED)

# outside CI: an input beyond each end of the range, and the shortest reset
over-range: all pex
	$(PYTHON) -m benches.dc --corner tt --cases tests/cases/dc_over_range.txt

short-reset: all pex
	$(PYTHON) -m benches.dc --corner ss_cold --reset-cycles 4 --no-model

# ---------------------------------------------------------------- model
CORNER ?= tt

model: all pex
	$(PYTHON) -m model.params --corner $(CORNER)

sndr: all pex
	$(PYTHON) -m benches.sndr --corner $(CORNER)

weights: all pex
	$(PYTHON) -m benches.weights --corner $(CORNER)

dnl: all
	$(PYTHON) -m benches.dnl --corner tt --seed $(SEED)

# ---------------------------------------------------------------- crossings, outside CI
crossings: all pex
	$(PYTHON) scripts/crossings.py

# ---------------------------------------------------------------- sign-off
signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
