# ----------------------------------------------------------------------------
# Makefile  Duntra flow steps
# ----------------------------------------------------------------------------

SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt

.PHONY: sim bench measure-test test clean

# Trimmed AC response at one corner
sim:
	$(SIGNOFF) sim signoff/duntra.toml ac --corner $(CORNER)

# One bench at one corner, e.g. make bench BENCH=thd CORNER=ss_cold
bench:
	$(SIGNOFF) sim signoff/duntra.toml $(BENCH) --corner $(CORNER)

measure-test:
	tclsh tests/run.tcl

# Measurement tests, then every configuration, then the open items
test: measure-test
	@status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
