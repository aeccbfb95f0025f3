SIGNOFF ?= signoff
PYTHON ?= python3
export PDK ?= ihp-sg13g2

CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all netlists tables walk test pytest signoff pending clean

all: netlists walk

netlists: cells/ladder.spice

cells/ladder.spice: cells/ladder.py
	$(PYTHON) cells/ladder.py

tables:
	$(PYTHON) -m ginra.gmid --out build/gmid

walk: netlists
	$(SIGNOFF) sim signoff/ginra.toml function --corner tt
	$(SIGNOFF) sim signoff/ginra.toml current --corner tt
	$(PYTHON) -m ginra.transfer build/signoff/ginra.sim.function/spec/function/tt/function.dat

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@status=0; for config in $(RUNS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
