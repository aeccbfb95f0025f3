SIGNOFF ?= signoff
PYTHON ?= python3
export PDK ?= ihp-sg13g2

CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all netlists tables walk test pytest signoff clean

all: netlists walk

netlists: cells/ladder.spice

cells/ladder.spice: cells/ladder.py
	$(PYTHON) cells/ladder.py

tables:
	$(PYTHON) -m ginra.gmid --out build/gmid

# CODE WALK AT TT
walk: netlists
	$(SIGNOFF) sim signoff/ginra.toml function --corner tt
	$(SIGNOFF) sim signoff/ginra.toml current --corner tt
	$(PYTHON) -m ginra.transfer build/signoff/ginra.sim.function/spec/function/tt/function.dat

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --no-cache-dir --quiet pytest
	$(PYTHON) -m pytest -q tests

# The pending list is printed whatever the verdict, and a failed configuration fails the target.
signoff: netlists
	@status=0; for config in $(RUNS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
