SIGNOFF ?= signoff
PYTHON ?= python3
export PDK ?= ihp-sg13g2

JOBS ?= 4

CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all packages netlists model gds rules plots tables walk crossings yield datasheet test pytest signoff clean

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

# LADDER LAYOUT
gds: build/gds/ladder.gds

build/gds/ladder.gds: layout/ladder.py cells/ladder.py | packages
	$(PYTHON) layout/ladder.py $@

# A violation exits 1 and a layout that can't be read exits 2, so both stop the target.
rules: gds
	$(PYTHON) -m ginra.rules build/gds/ladder.gds

plots: gds
	$(PYTHON) layout/plot.py build/gds/ladder.gds doc/ladder_layout.png

# CODE WALK AT TT
walk: netlists
	$(SIGNOFF) sim signoff/ginra.toml function --corner tt
	$(SIGNOFF) sim signoff/ginra.toml current --corner tt
	$(PYTHON) -m ginra.transfer build/signoff/ginra.sim.function/spec/function/tt/function.dat

# CROSSINGS
# Outside CI. Each block's shortest bench once at the crossings of process, supply, temperature and
# passives that the sign-off corners leave out.
crossings: netlists gds
	$(SIGNOFF) run benches/crossings.toml --out build/crossings; status=$$?; \
	cp build/crossings/spec/table.md build/crossings.md 2>/dev/null; exit $$status

# TESTS AND SIGN-OFF
test: pytest rules signoff

packages:
	$(PYTHON) -c "import pytest, gdstk, matplotlib" 2>/dev/null || \
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check pytest gdstk matplotlib

pytest: packages model
	$(PYTHON) -m pytest -q tests

# The pending list is printed whatever the verdict, and a failed configuration fails the target.
signoff: netlists gds model
	@status=0; for config in $(RUNS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
