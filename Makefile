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

.PHONY: sim bench measure-test test loop-margins crossings curves tables bad-inputs layout views png wells model sweep clean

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

# Picture for the documents, committed with its generator
png: layout
	$(PYTHON_EXE) layout/picture.py build/gds/ota.gds doc/ota_layout.png

# Well areas and perimeters for spice/ota_wells.sp
wells: layout
	$(PYTHON_EXE) layout/wells.py build/gds/ota.gds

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
