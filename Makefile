# ----------------------------------------------------------------------------
# Makefile  Duntra flow steps
# ----------------------------------------------------------------------------

SIGNOFF    ?= signoff
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER     ?= tt
RUN        ?= S1
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRC_DECK   := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
ABUTMENTS  := side_by_side right_edges left_edges

# Files that the sign-off and the design runs read
GDS        := build/gds/ota.gds
VIEWS      := build/views/trim_dac.sp build/views/ota_replica.sp build/views/ota_fingers.sp
MODEL      := build/model/ota.osdi

.PHONY: sim bench measure-test test loop-margins crossings curves thd-curves tables bad-inputs layout views png wells pair-drc model sweep clean
.DELETE_ON_ERROR:

# Trimmed AC response at one corner
sim: $(GDS)
	$(SIGNOFF) sim signoff/duntra.toml ac --corner $(CORNER)

# One bench at one corner, e.g. make bench BENCH=thd CORNER=ss_cold
bench: $(GDS)
	$(SIGNOFF) sim signoff/duntra.toml $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Built files
# ----------------------------------------------------------------------------

layout: $(GDS)
views: $(VIEWS)
model: $(MODEL)

# Transconductor layout, written by Magic in batch
# Magic exits 0 after a script error, so its log and the GDS are checked.
$(GDS): layout/ota.tcl
	@mkdir -p build/gds
	@rm -f $@
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ota.tcl \
	  </dev/null >magic.log 2>&1
	@if grep -q '^Error parsing' build/gds/magic.log || [ ! -s $@ ]; then \
	  cat build/gds/magic.log; rm -f $@; echo "layout: Magic did not write $@"; exit 1; \
	fi

# Generated netlists written again, for the sign-off's rebuilt check
build/views/trim_dac.sp: spice/trim_dac.tcl
	@mkdir -p build/views
	tclsh spice/trim_dac.tcl $@

build/views/ota_replica.sp: benches/ota_replica.tcl benches/ota_netlist.tcl spice/ota.sp
	@mkdir -p build/views
	tclsh benches/ota_replica.tcl $@

build/views/ota_fingers.sp: benches/ota_fingers.tcl benches/ota_netlist.tcl layout/finger_plan.tcl spice/ota.sp
	@mkdir -p build/views
	tclsh benches/ota_fingers.tcl $@

# Verilog-A transconductor, compiled for ngspice
# OpenVAF reports on stderr and exits 0 after some errors, so the file decides.
$(MODEL): model/ota.va
	@mkdir -p build/model
	@rm -f $@
	openvaf model/ota.va -o $@
	@test -s $@ || { echo "model: OpenVAF wrote no $@"; exit 1; }

# Picture for the documents, committed with its generator
png: $(GDS)
	$(PYTHON_EXE) layout/picture.py $(GDS) doc/ota_layout.png

# Well areas and perimeters for spice/ota_wells.sp
wells: $(GDS)
	$(PYTHON_EXE) layout/wells.py $(GDS)

# Two cores abutted at their boundaries, side by side and flipped edge to
# like edge, checked by Magic's full rules and the kit's KLayout deck,
# outside CI. Magic exits 0 after a script error, so its count lines decide.
pair-drc: $(GDS)
	@mkdir -p build/pair_drc
	@rm -f build/pair_drc/*.gds build/pair_drc/*.lyrdb
	cd build/pair_drc && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pair_drc.tcl \
	  </dev/null >magic.log 2>&1
	@test $$(grep -c 'Magic errors' build/pair_drc/magic.log) -eq 3 || \
	  { cat build/pair_drc/magic.log; echo "pair-drc: Magic did not check every arrangement"; exit 1; }
	@grep 'Magic errors' build/pair_drc/magic.log
	@cd build/pair_drc && for name in $(ABUTMENTS); do \
	  klayout -b -r $(DRC_DECK) -rd input=$$name.gds -rd report=$$name.lyrdb -rd top_cell=$$name \
	    -rd topcell=$$name -rd thr=1 -rd threads=1 -rd feol=1 -rd beol=1 -rd offgrid=1 >$$name.log 2>&1; \
	  test -s $$name.lyrdb || { cat $$name.log; echo "pair-drc: KLayout wrote no $$name.lyrdb"; exit 1; }; \
	  echo "$$name: $$(grep -c '<item>' $$name.lyrdb) KLayout errors"; \
	done

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

measure-test:
	tclsh tests/run.tcl
	tclsh tests/characterise.tcl
	tclsh tests/tables.tcl

# Measurement tests, then every configuration, then the open items
test: measure-test $(GDS) $(VIEWS) $(MODEL)
	@status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# ----------------------------------------------------------------------------
# Design runs, outside CI
# ----------------------------------------------------------------------------

# Phase margins of both level-shifter loops at the five corners
loop-margins: $(GDS)
	@mkdir -p build/loop_margins
	@for corner in tt ss_cold ff_hot sf_cold fs_hot; do \
	  $(SIGNOFF) sim benches/design.toml loop_margins --corner $$corner -j 1 \
	    --out build/loop_margins/$$corner > build/loop_margins/$$corner.log 2>&1; \
	  head -1 build/loop_margins/$$corner.log; \
	done

# Shortest benches at the range crossings, writing doc/crossings.rst
crossings: $(GDS)
	SIGNOFF=$(SIGNOFF) tclsh benches/crossings.tcl

# Model code sweep over corners and temperatures, writing doc/sweep.csv,
# doc/sweep.png and doc/sweep.rst
sweep: $(GDS)
	SIGNOFF=$(SIGNOFF) tclsh benches/sweep.tcl

# Trimmed response at the five corners, writing doc/response.png
curves: $(GDS)
	SIGNOFF=$(SIGNOFF) tclsh doc/curves.tcl

# THD against tone frequency and amplitude at tt and sf_cold, writing
# doc/thd.png and doc/thd.rst
thd-curves: $(GDS)
	SIGNOFF=$(SIGNOFF) tclsh doc/thd_curves.tcl

# Filter runs with wrongly wired inputs, writing doc/bad_inputs.rst
bad-inputs: $(GDS)
	SIGNOFF=$(SIGNOFF) tclsh benches/bad_inputs.tcl

# ----------------------------------------------------------------------------
# Documents from a whole sign-off run
# ----------------------------------------------------------------------------

# Result and characteristics tables of the run in build/signoff/duntra,
# e.g. make tables RUN=S1
tables:
	tclsh doc/tables.tcl $(RUN)

clean:
	rm -rf build
