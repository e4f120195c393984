# ----------------------------------------------------------------------------
# Makefile  rivclamp build, typical run and tests
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: all cases typical bench test pytest signoff clean

all: cases

# generated test sweeps, written again from their script
cases:
	$(PYTHON) tests/cases/make_cases.py

# whole macro at typical: V_Lim and quiescent current
typical:
	signoff sim signoff/rivclamp.toml clamp --corner tt
	signoff sim signoff/rivclamp.toml quiescent --corner tt

# one bench at one corner, for design work: make bench BENCH=loop CORNER=ss_cold
bench:
	signoff sim signoff/rivclamp.toml $(BENCH) --corner $(CORNER)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
