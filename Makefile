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

.PHONY: sim bench measure-test test loop-margins crossings curves tables bad-inputs layout views png wells pair-drc model sweep clean

# Trimmed AC response at one corner
sim:
	$(SIGNOFF) sim signoff/duntra.toml ac --corner $(CORNER)

# One bench at one corner, e.g. make bench BENCH=thd CORNER=ss_cold
bench:
	$(SIGNOFF) sim signoff/duntra.toml $(BENCH) --corner $(CORNER)

# Transconductor layout, written by Magic in batch
# Magic exits 0 after a script error, so its log and the GDS are checked.
layout:
	@mkdir -p build/gds
	@rm -f build/gds/ota.gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ota.tcl \
	  </dev/null >magic.log 2>&1
	@if grep -q '^Error parsing' build/gds/magic.log || [ ! -s build/gds/ota.gds ]; then \
	  cat build/gds/magic.log; echo "layout: Magic did not write build/gds/ota.gds"; exit 1; \
	fi

# Generated netlists written again, for the sign-off's rebuilt check
views:
	@mkdir -p build/views
	tclsh spice/trim_dac.tcl build/views/trim_dac.sp
	tclsh benches/ota_replica.tcl build/views/ota_replica.sp
	tclsh benches/ota_fingers.tcl build/views/ota_fingers.sp

# Picture for the documents, committed with its generator
png: layout
	$(PYTHON_EXE) layout/picture.py build/gds/ota.gds doc/ota_layout.png

# Well areas and perimeters for spice/ota_wells.sp
wells: layout
	$(PYTHON_EXE) layout/wells.py build/gds/ota.gds

# Two cores abutted at their boundaries, side by side and flipped edge to
# like edge, checked by Magic's full rules and the kit's KLayout deck,
# outside CI. Magic exits 0 after a script error, so its count lines decide.
pair-drc: layout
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

# Verilog-A transconductor, compiled for ngspice
# OpenVAF reports on stderr and exits 0 after some errors, so the file decides.
model:
	@mkdir -p build/model
	@rm -f build/model/ota.osdi
	openvaf model/ota.va -o build/model/ota.osdi
	@test -s build/model/ota.osdi || { echo "model: OpenVAF wrote no build/model/ota.osdi"; exit 1; }

measure-test:
	tclsh tests/run.tcl
	tclsh tests/characterise.tcl
	tclsh tests/tables.tcl

# Measurement tests, then every configuration, then the open items
test: measure-test
	@status=0; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# Phase margins of both level-shifter loops at the five corners, outside CI
loop-margins:
	@mkdir -p build/loop_margins
	@for corner in tt ss_cold ff_hot sf_cold fs_hot; do \
	  $(SIGNOFF) sim benches/design.toml loop_margins --corner $$corner -j 1 \
	    --out build/loop_margins/$$corner > build/loop_margins/$$corner.log 2>&1; \
	  head -1 build/loop_margins/$$corner.log; \
	done

# Shortest benches at the range crossings, outside CI; writes doc/crossings.rst
crossings:
	SIGNOFF=$(SIGNOFF) tclsh benches/crossings.tcl

# Model code sweep over corners and temperatures, outside CI; writes
# doc/sweep.csv, doc/sweep.png and doc/sweep.rst
sweep:
	SIGNOFF=$(SIGNOFF) tclsh benches/sweep.tcl

# Trimmed response at the five corners, outside CI; writes doc/response.png
curves:
	SIGNOFF=$(SIGNOFF) tclsh doc/curves.tcl

# Result and characteristics tables of the whole sign-off run in
# build/signoff/duntra, e.g. make tables RUN=S1
tables:
	tclsh doc/tables.tcl $(RUN)

# Filter runs with wrongly wired inputs, outside CI; writes doc/bad_inputs.rst
bad-inputs:
	SIGNOFF=$(SIGNOFF) tclsh benches/bad_inputs.tcl

clean:
	rm -rf build
