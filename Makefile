#------------------------------------------------------------------------------
# Makefile  LLANO-TRIPLER testbenches, tests and sign-off
#------------------------------------------------------------------------------

SIGNOFF  ?= signoff
TCLSH    ?= tclsh
CORNER   ?= tt
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS  := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/llano_*.tcl))
JOBS_MODULATOR ?= $(shell nproc)

export TMPDIR ?= /tmp

.PHONY: all modulator bench unit layout flow signoff pending plots layout-png test clean crossings drift

# whole modulator at one corner
all: modulator

modulator: layout
	$(SIGNOFF) sim signoff/modulator.toml modulator --corner $(CORNER)

# any bench at one corner, e.g. make bench BENCH=startup CORNER=ff_hot
bench: layout
	$(SIGNOFF) sim signoff/modulator.toml $(BENCH) --corner $(CORNER)

# measurement and search tests
unit:
	$(TCLSH) tests/all.tcl

#------------------------------------------------------------------------------
# Layout of the drawn blocks, one Magic Tcl script each
#------------------------------------------------------------------------------

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 \
		|| { tail -n 30 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; tail -n 30 build/layout/$*.log; exit 1; }

# The drawn blocks' configurations are short, so they run beside the
# modulator's on one core each, with their output printed when they end.
DRAWN_CONFIGS := $(filter-out signoff/modulator.toml,$(CONFIGS))

signoff: layout
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(DRAWN_CONFIGS); do \
		$(SIGNOFF) run $$config -j 1 >build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	$(SIGNOFF) run signoff/modulator.toml -j $(JOBS_MODULATOR) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(DRAWN_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff pending

#------------------------------------------------------------------------------
# OpenROAD flow of the calibration logic, into build/flow
#------------------------------------------------------------------------------

flow:
	$(TCLSH) flow/flow.tcl build/flow

#------------------------------------------------------------------------------
# Runs outside CI: crossed corners and drift
#------------------------------------------------------------------------------

CROSSINGS := ss_hot_low_passives,ff_cold,ff_hot_low_vdd,ss_cold_high_vdd,ff_hot_high_passives,ss_cold_low_passives,sf,fs

# each bench of the modulator once at every crossing
crossings: layout
	$(SIGNOFF) sim corners/crossings.toml modulator bias startup wakeup prescaler $(if $(JOBS),-j $(JOBS)) \
		--corner $(CROSSINGS) --out build/signoff/crossings

# carrier at the tt calibration's code over supply and temperature
drift: layout
	$(SIGNOFF) sim corners/drift.toml drift $(if $(JOBS),-j $(JOBS)) \
		--corner tt,tt_low_vdd,tt_high_vdd,tt_cold,tt_hot --out build/signoff/drift

# plot data and PNGs from the last signoff run; gnuplot is not installed by .ci/run
plots:
	@command -v gnuplot >/dev/null || { echo "make plots needs gnuplot: apt-get install gnuplot-nox"; exit 1; }
	$(TCLSH) doc/plots/plots.tcl

# pictures of the drawn blocks, needs the klayout module of $PYTHON_EXE
layout-png: layout
	$(PYTHON_EXE) doc/plots/layouts.py $(patsubst build/layout/%.gds,%,$(LAYOUTS))

clean:
	rm -rf build
