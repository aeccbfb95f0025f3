SIGNOFF ?= signoff
PYTHON ?= python3
export PDK ?= ihp-sg13g2

JOBS ?= 4

CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all packages netlists model gds lef rules plots tables walk crossings yield datasheet inner-loops test pytest signoff clean

all: netlists walk

netlists: cells/ladder.spice

cells/ladder.spice: cells/ladder.py
	$(PYTHON) cells/ladder.py

# VERILOG-A MODEL
model: build/model/ginra.osdi

build/model/ginra.osdi: model/ginra.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

tables:
	$(PYTHON) -m ginra.gmid --out build/gmid

# LAYOUT
# Every script in layout/ but the shared module and the plotter draws the cell of its name. The macro
# places the leaf layouts as drawn, so it is redrawn whenever one of them is.
LAYOUTS := $(filter-out kit plot,$(basename $(notdir $(wildcard layout/*.py))))
LEAVES := ladder bitswitch buffer bias
KIT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech

gds: $(LAYOUTS:%=build/gds/%.gds)

build/gds/ladder.gds: layout/ladder.py cells/ladder.py | packages
	$(PYTHON) layout/ladder.py $@

build/gds/ginra.gds: layout/ginra.py layout/kit.py $(LEAVES:%=build/gds/%.gds) | packages
	$(PYTHON) layout/ginra.py $@

build/gds/%.gds: layout/%.py layout/kit.py | packages
	$(PYTHON) layout/$*.py $@

# Magic obstructs each layer over the box of its own shapes, and the macro's no-fill frame carries every
# routing layer to the outline. Magic exits 0 on most errors, so the target checks what it wrote: the
# obstructions must cover each routing layer over the whole outline above the pins, and every pin must
# carry its direction and use. OpenROAD then routes the macro's signal pins in a small top cell, and
# ginra.wiring judges that run from its log and reports, so a crash or a silent run fails too.
lef: build/lef/ginra.lef

build/lef/ginra.lef: build/gds/ginra.gds layout/lef_route.tcl ginra/wiring.py
	mkdir -p $(dir $@)
	rm -f $@
	$(PYTHON) -m ginra.wiring magic $< $@ > build/lef/ginra.tcl
	magic -dnull -noconsole -rcfile $(KIT_TECH)/magic/ihp-sg13g2.magicrc build/lef/ginra.tcl < /dev/null \
	  > build/lef/ginra.log 2>&1 || { cat build/lef/ginra.log; rm -f $@; exit 1; }
	grep -q '^MACRO ginra' $@ && grep -q '^END ginra' $@
	$(PYTHON) -m ginra.wiring lef $@ > build/lef/ginra.open || { cat build/lef/ginra.open; rm -f $@; exit 1; }
	rm -rf build/lef/route && mkdir -p build/lef/route
	status=0; MACRO_LEF=$@ ROUTE_DIR=build/lef/route openroad -no_init -threads 1 -exit layout/lef_route.tcl \
	  < /dev/null > build/lef/route/openroad.log 2>&1 || status=$$?; \
	$(PYTHON) -m ginra.wiring route build/lef/route --status $$status || { rm -f $@; exit 1; }

# A violation exits 1 and a layout that can't be read exits 2, so either fails the target once
# every drawn cell has been measured. The kit's antenna deck then runs on the macro, and its report
# is read back, so a deck that did not run fails too.
rules: gds
	@status=0; for cell in $(LAYOUTS); do echo "ginra.rules build/gds/$$cell.gds"; \
	  $(PYTHON) -m ginra.rules build/gds/$$cell.gds || status=1; done; \
	rm -rf build/antenna; echo "antenna deck on build/gds/ginra.gds"; \
	$(PYTHON) $(KIT_TECH)/klayout/tech/drc/run_drc.py --path=build/gds/ginra.gds --topcell=ginra --antenna_only \
	  --run_dir=build/antenna > build/antenna.log 2>&1 || status=1; \
	$(PYTHON) -m ginra.wiring antenna build/antenna/ginra_ginra_antenna.lyrdb || status=1; exit $$status

plots: gds
	for cell in $(LAYOUTS); do $(PYTHON) layout/plot.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# CODE WALK AT TT
# The benches simulate the macro as extracted from its drawn layout, so the walk draws it and its leaves first.
walk: netlists gds
	$(SIGNOFF) sim signoff/ginra.toml function current --corner tt -j 2 --out build/walk
	$(PYTHON) -m ginra.transfer build/walk/spec/function/tt/function.dat

# CROSSINGS
# Outside CI. Each block's shortest bench once at the crossings of process, supply, temperature and
# passives that the sign-off corners leave out.
crossings: netlists gds
	$(SIGNOFF) run benches/crossings.toml -j $(JOBS) --out build/crossings; status=$$?; \
	cp build/crossings/spec/table.md build/crossings.md 2>/dev/null; exit $$status

# DATASHEET
# Outside CI. Noise, supply rejection, glitch and current against code at tt, slow and fast, then the
# plots from runs at tt. signoff draws two mismatch samples at least, so the transfer plot and the model's
# step take the first.
datasheet: netlists gds model plots
	$(SIGNOFF) run benches/datasheet.toml -j $(JOBS) --out build/datasheet/records; status=$$?; \
	cp build/datasheet/records/spec/table.md build/datasheet.md 2>/dev/null; exit $$status
	$(SIGNOFF) sim signoff/ginra.toml linearity --corner tt --samples 2 -j $(JOBS) --out build/datasheet/linearity
	$(SIGNOFF) sim signoff/ginra.toml settling stability startup --corner tt -j $(JOBS) --out build/datasheet/benches
	$(SIGNOFF) sim signoff/ginra.toml model --corner tt -j $(JOBS) --out build/datasheet/model
	$(PYTHON) -m ginra.datasheet doc build/datasheet/linearity/spec/linearity/tt_sample_1 build/datasheet/benches \
	  build/datasheet/records/spec/current_code/tt build/datasheet/model/spec/model/tt_sample_1

# LINEARITY YIELD
# Outside CI. The model's DNL and INL with each seed's block-run parameters, over 1000 fixed seeds at tt
# and 200 at slow and fast. A draw over a row's bound is counted in the record, so a failed row does not
# stop the target, while a missing or short run does.
YIELD_DRAWS := tt=1000 slow=200 fast=200

yield: netlists gds model
	for draw in $(YIELD_DRAWS); do \
	  $(SIGNOFF) sim benches/yield.toml yield --corner $${draw%=*} --samples $${draw#*=} -j $(JOBS) \
	    --out build/yield/$${draw%=*} > build/yield.$${draw%=*}.log 2>&1; \
	done; true
	$(PYTHON) -m ginra.yields record $(foreach draw,$(YIELD_DRAWS),build/yield/$(firstword $(subst =, ,$(draw)))/spec/values.csv) \
	  $(addprefix --draws ,$(YIELD_DRAWS)) --doc doc/yield.md --plot doc/yield.png --made-by "make yield"

# INNER LOOPS OF THE BUFFER
# Outside CI. The schematic's two regulated cascodes opened at their regulators' gates, the reference
# for the row inner_overshoot. The opened copy is made from the cell, so it cannot drift from it.
inner-loops: build/inner_loops/buffer_open.spice

build/inner_loops/buffer_open.spice: cells/buffer.spice
	mkdir -p $(dir $@)
	sed -e 's/^\.subckt buffer inp inn out ibias pd vdd vss$$/.subckt buffer_open inp inn out ibias pd vdd vss gate3 d3 gate4 n4/' \
	  -e 's/^\.ends buffer$$/.ends buffer_open/' \
	  -e 's/^XMR3 cascode3 d3 /XMR3 cascode3 gate3 /' -e 's/^XMR4 cascode4 n4 /XMR4 cascode4 gate4 /' $< > $@
	grep -q '^XMR3 cascode3 gate3 ' $@ && grep -q '^XMR4 cascode4 gate4 ' $@ && grep -q '^\.subckt buffer_open' $@

# TESTS AND SIGN-OFF
test: lef pytest rules signoff

packages:
	$(PYTHON) -c "import pytest, gdstk, matplotlib, klayout.db" 2>/dev/null || \
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check pytest gdstk matplotlib klayout

pytest: packages model gds
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, each into a folder of its own outside the project, because the
# fault checks of each configuration copy the project tree and a run empties its folder first. The whole
# DAC takes every core and sets the run's length, so the block configurations run at a lower priority
# and take the cores that its faults leave idle. The logs are printed one after another once all have
# ended, with their times. The pending list is printed whatever the verdict, and a failed configuration
# fails the target.
SIGNOFF_JOBS ?= ginra=8 macro=2 bias=2 buffer=2 ladder=2 bitswitch=2
SIGNOFF_NICE ?= ginra=0

signoff: netlists gds model lef
	@out=$$(mktemp -d /var/tmp/ginra-signoff.XXXXXX); echo "signoff runs into $$out"; \
	for config in $(RUNS); do name=$$(basename $$config .toml); \
	  cores=$$(echo "$(SIGNOFF_JOBS)" | tr ' ' '\n' | sed -n "s/^$$name=//p"); \
	  level=$$(echo "$(SIGNOFF_NICE)" | tr ' ' '\n' | sed -n "s/^$$name=//p"); \
	  ( start=$$(date +%s); nice -n $${level:-10} $(SIGNOFF) run $$config -j $${cores:-2} --out $$out/$$name \
	    > $$out/$$name.log 2>&1; \
	    echo $$? > $$out/$$name.status; echo $$(( $$(date +%s) - start )) > $$out/$$name.seconds ) & \
	done; wait; \
	status=0; for config in $(RUNS); do name=$$(basename $$config .toml); \
	  echo "==== signoff run $$config, $$(cat $$out/$$name.seconds) s"; cat $$out/$$name.log; \
	  [ "$$(cat $$out/$$name.status)" = 0 ] || status=1; done; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
