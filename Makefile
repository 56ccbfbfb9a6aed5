#------------------------------------------------------------------------------
# Makefile  LLANO-TRIPLER testbenches, tests and sign-off
#------------------------------------------------------------------------------

SIGNOFF  ?= signoff
TCLSH    ?= tclsh
CORNER   ?= tt
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export TMPDIR ?= /tmp

.PHONY: all modulator bench unit signoff pending plots test clean

# whole modulator at one corner
all: modulator

modulator:
	$(SIGNOFF) sim signoff/modulator.toml modulator --corner $(CORNER)

# any bench at one corner, e.g. make bench BENCH=startup CORNER=ff_hot
bench:
	$(SIGNOFF) sim signoff/modulator.toml $(BENCH) --corner $(CORNER)

# measurement and search tests
unit:
	$(TCLSH) tests/all.tcl

signoff:
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff pending

# plot data and PNGs from the last signoff run
plots:
	$(TCLSH) doc/plots/plots.tcl

clean:
	rm -rf build
