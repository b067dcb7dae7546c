# kaolna

PYTHON ?= python3
CODE ?= 3
CORNER ?= tt
CELLS := lna_input lna_steer lna_drv lna_load lna_bias lna_buf
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := lna_input lna_steer lna_bias lna_load lna_buf lna_drv
LAYOUTS := $(DRAWN:%=build/layout/%.mag)
# Stop early without the kit, except for targets that do not use it
ifeq ($(strip $(PDK_ROOT)),)
ifneq ($(filter-out test clean,$(or $(MAKECMDGOALS),all)),)
$(error PDK_ROOT is not set: export it as the folder that holds ihp-sg13g2)
endif
endif
MODEL_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlist sim test check signoff signoff-local layout lvs pex mim lef views model datasheet iip3-sweep tx-band crossings extraction clean

all: netlist

# Leaf netlists from xschem, one at a time
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/netlist.sh
	sh xschem/netlist.sh $* build/xschem

# S-parameters, noise and gain at one code and corner
sim: netlist layout pex
	$(PYTHON) -m kaolna.sim --code $(CODE) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# Everything CI runs: netlists, layouts and extraction, unit tests, then every configuration whole
check: netlist layout pex mim lef test
	@echo "open items (signoff/pending):"; cat signoff/pending
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

# Every row at every corner and code, with its source
signoff: netlist layout pex
	signoff run signoff/kaolna.toml

signoff-local: signoff
	$(PYTHON) -m kaolna.rows build/signoff/kaolna/report.json

# Drawn cells from their Magic scripts; a script that stops early leaves no .mag
layout: $(LAYOUTS) build/layout/kaolna_core.mag

build/layout/%.mag: layout/%.tcl layout/lib.tcl layout/extblock.py
	rm -f $@
	$(MAGIC) layout/$*.tcl </dev/null
	test -s $@

# The whole core places the drawn cells as they are built
build/layout/kaolna_core.mag: $(LAYOUTS)

# DRC, LVS and extraction of the drawn cells, and their own benches on the extracted netlists
lvs: netlist layout pex lef
	signoff run signoff/core.toml

# Extracted netlists of the drawn cells and of the whole core, and the same with each device's fingers joined
pex: netlist layout $(DRAWN:%=build/extracted/%.spice) $(DRAWN:%=build/joined/%.spice) build/joined/kaolna_core.spice build/xschem/kaolna_core.spice

build/extracted/%.spice: build/layout/%.mag build/xschem/%.spice layout/extract.toml
	signoff extract -j 1 layout/extract.toml $*
	test -s $@

# Magic writes every finger as its own transistor, which slows the transients and drops
# nine tenths of M1's RF gate resistance
build/joined/%.spice: build/extracted/%.spice build/xschem/%.spice layout/join.py
	$(PYTHON) layout/join.py build/xschem/$*.spice build/extracted/$*.spice $@

# The whole core's schematic with its leaves, for the checks of its own extracted netlist
build/xschem/kaolna_core.spice: spice/kaolna_core.spice $(NETLISTS)
	cat spice/kaolna_core.spice $(NETLISTS) > $@

# Magic cannot extract the kit's ESD diodes, so the core is extracted without them, its fingers
# joined and named by their schematic path, and the diodes put back on their nets
build/layout/kaolna_core_esdless.mag: build/layout/kaolna_core.mag layout/core_esdless.tcl
	rm -f $@
	$(MAGIC) layout/core_esdless.tcl </dev/null
	test -s $@

build/xschem/kaolna_core_esdless.spice: spice/kaolna_core.spice layout/core_join.py
	$(PYTHON) layout/core_join.py --esdless spice/kaolna_core.spice $@

build/extracted/kaolna_core_esdless.spice: $(NETLISTS)

build/joined/kaolna_core.spice: build/extracted/kaolna_core_esdless.spice spice/kaolna_core.spice $(NETLISTS) layout/core_join.py layout/join.py
	$(PYTHON) layout/core_join.py spice/kaolna_core.spice $(NETLISTS) $< $@

# GDS of the whole core, and its total MIM area against rule MIM.gR, which signoff's DRC
# sums over the core and its listed leaves together
build/gds/kaolna_core.gds: build/layout/kaolna_core.mag layout/gds.tcl
	rm -f $@
	$(MAGIC) layout/gds.tcl </dev/null
	test -s $@

mim: build/gds/kaolna_core.gds layout/mim_area.py
	$(PYTHON) layout/mim_area.py build/gds/kaolna_core.gds kaolna_core 174800

# LEF of the whole core: pins on their own metal, the rest as obstructions
lef: build/lef/kaolna_core.lef

build/lef/kaolna_core.lef: build/layout/kaolna_core.mag layout/lef.tcl
	rm -f $@
	$(MAGIC) layout/lef.tcl </dev/null
	test -s $@

# Integrator's views in build/views: GDS, LEF, extracted netlist, model and cards, Touchstone files
views: netlist layout pex lef build/gds/kaolna_core.gds model
	$(PYTHON) -m kaolna.views

crossings: netlist layout pex
	sh bench/crossings.sh

# NF before and after extraction, the on-chip supply, recorded in runs/extraction.md
extraction: netlist layout pex
	sh bench/extraction.sh

# Datasheet tables and plots from whole runs of this commit and the curves bench at every corner
datasheet: netlist layout pex
	signoff run signoff/kaolna.toml
	signoff run signoff/core.toml
	signoff sim signoff/kaolna.toml curves --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 5 --out build/datasheet/curves
	$(PYTHON) -m kaolna.datasheet

# Behavioural model and its parameter table at every corner, from the model bench, with the
# other four patterns' own two tones against their interpolated alpha3 in runs/model-interpolation.md
model: netlist layout pex
	mkdir -p build/model
	openvaf model/kaolna_lna.va -o build/model/kaolna_lna.osdi
	$(PYTHON) -m kaolna.model_record
	for corner in $(MODEL_CORNERS); do \
	    cp build/signoff/model/spec/model/$$corner/kaolna_lna_$$corner.spice \
	       build/signoff/model/spec/model/$$corner/kaolna_lna_$$corner.csv build/model/ || exit 1; \
	done

# Two-tone sweep of the model at every corner and code, recorded in runs/
iip3-sweep: model
	$(PYTHON) -m kaolna.sweep_record

# Top code with a transmitter tone at every corner, recorded in runs/tx-band.md
tx-band: netlist layout pex
	$(PYTHON) -m kaolna.txband_record

clean:
	rm -rf build
