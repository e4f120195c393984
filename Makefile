# ----------------------------------------------------------------------------
# Makefile  rivclamp build, typical run and tests
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

CROSSING_CORNERS := ss_cold_strong ff_hot_weak ss_hot ff_cold_strong \
                    tt_passives_high tt_passives_low ss_cold_passives_low ff_hot_passives_high
CROSSING_BENCHES := powerup clamp loop surge
SLOWSTART_CORNER := tt_hot

.PHONY: all cases model layout extracted plot typical bench crossings records datasheet test pytest signoff clean

all: cases model extracted

# generated test sweeps, written again from their script
cases:
	$(PYTHON) tests/cases/make_cases.py

# Verilog-A limiter model
model: build/model/rivclamp_limiter.osdi

build/model/rivclamp_limiter.osdi: model/rivclamp_limiter.va
	mkdir -p build/model
	openvaf $< -o $@

# drawn core, and its picture in doc/
layout:
	$(PYTHON) layout/rivclamp_core.py build/gds/rivclamp_core.gds

# Magic's netlist of the core, and the same with the reference diode's
# junction as drawn, on which the macro is simulated
extracted: layout
	signoff extract signoff/rivclamp_core.toml rivclamp_core
	$(PYTHON) -m rivclamp.drawndiode --write build/extracted/rivclamp_core.spice \
		build/extracted/rivclamp_core_drawn.spice

plot: layout
	$(PYTHON) layout/plot_core.py build/gds/rivclamp_core.gds doc/core_layout.png

# whole macro at typical: V_Lim and quiescent current
typical:
	signoff sim signoff/rivclamp.toml clamp --corner tt
	signoff sim signoff/rivclamp.toml quiescent --corner tt

# one bench at one corner, for design work: make bench BENCH=loop CORNER=ss_cold
bench:
	signoff sim signoff/rivclamp.toml $(BENCH) --corner $(CORNER)

# shortest bench of each block at the crossings of the ranges, outside CI
crossings:
	mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
		for bench in $(CROSSING_BENCHES); do \
			echo "signoff sim crossings/crossings.toml $$bench --corner $$corner"; \
			signoff sim crossings/crossings.toml $$bench --corner $$corner \
				> build/crossings/$$bench.$$corner.log 2>&1; \
			tail -n 3 build/crossings/$$bench.$$corner.log; \
		done; \
	done
	signoff sim crossings/crossings.toml slowstart --corner $(SLOWSTART_CORNER) \
		> build/crossings/slowstart.$(SLOWSTART_CORNER).log 2>&1; \
		tail -n 3 build/crossings/slowstart.$(SLOWSTART_CORNER).log
	$(PYTHON) crossings/table.py build/crossings

# model and code benches at every corner and at -20, 27 and 70 C, then the
# records that the fitted model gives, outside CI
JOBS ?= 4

records:
	mkdir -p build/records
	git describe --always --dirty > build/records/commit
	signoff sim records/records.toml model codes --corner tt,ss_cold,ff_hot \
		--at temp=-20,27,70 -j $(JOBS) --out build/records/runs > build/records/sim.log 2>&1; \
		status=$$?; tail -n 30 build/records/sim.log; exit $$status
	$(PYTHON) -m rivclamp.records build/records/runs build/records doc/records.rst

# plot data for the datasheet at the corners it shows, then its PNGs in doc/
datasheet: plot
	signoff sim datasheet/datasheet.toml powerup_wave loop_bode codes --corner tt \
		-j $(JOBS) --out build/datasheet/typical
	signoff sim datasheet/datasheet.toml supply_sweep drift model --corner tt,ss_cold,ff_hot \
		-j $(JOBS) --out build/datasheet/corners
	signoff sim datasheet/datasheet.toml trim --corner tt,ss_cold,ff_hot --at temp=-20,27,70 \
		--samples 0 -j $(JOBS) --out build/datasheet/trim
	$(PYTHON) doc/plots.py build/datasheet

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
