# Pigtail RF primitives

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

KIT_MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(KIT_MAGICRC)
PYTHON ?= $(or $(PYTHON_EXE),python3)

PRIMITIVE_CELLS := quad_core pair_load mirror_tail mirror_bias_p rppd_string cmim_array switch_row hold_switch
TILE_CELLS := bias balun trim_dac input_bias detector track_hold
CELLS := $(PRIMITIVE_CELLS) $(TILE_CELLS)

# Tile cells that have a schematic and no layout yet
SCHEMATIC_CELLS := vva_tile
LIBRARY := $(wildcard layout/lib/*.tcl) sizing/sizes.tcl layout/parts.tcl layout/build.tcl layout/post_gds.py

GDS := $(CELLS:%=build/gds/%.gds)
SCHEMATICS := $(CELLS:%=build/schematic/%.spice) $(SCHEMATIC_CELLS:%=build/schematic/%.spice)

.PHONY: all layouts schematics signoff test own-tests rerun check-rings sizing parasitics clean

all: layouts schematics signoff

layouts: $(GDS)
schematics: $(SCHEMATICS)

# Rebuilt whenever a build script or the library changes

# Draw one cell with the library
build/gds/%.gds: layout/cells/%.tcl $(LIBRARY)
	@mkdir -p $(@D)
	@PIGTAIL_CELL=$* PIGTAIL_OUT=$(@D) $(MAGIC) layout/build.tcl > build/gds/$*.build.log 2>&1 < /dev/null \
		|| { cat build/gds/$*.build.log; exit 1; }
	@test -s $@ || { echo "no GDS written for $*"; cat build/gds/$*.build.log; exit 1; }
	@$(PYTHON) layout/post_gds.py $@
	@echo "layout: $@"

# Write one schematic from the size table
build/schematic/%.spice: schematic/%.tcl schematic/netlist.tcl sizing/sizes.tcl
	@mkdir -p $(@D)
	@tclsh $< > $@.tmp && mv $@.tmp $@
	@echo "schematic: $@"

# Rerun the sizing study: sweeps, picks, the size table and its report
sizing:
	tclsh sizing/study.tcl

# Rerun the baluns bench with each net's parasitics of the extracted balun
# shorted or deleted, and rank the nets by how far they move its figures
parasitics: layouts schematics
	tclsh sizing/parasitics.tcl signoff/vva.toml baluns balun --corner tt --figures phase_signed_deg,gain_max_db,bw_ghz

# Sign off what was built
signoff: layouts schematics
	signoff run signoff/primitives.toml
	signoff run signoff/vva.toml

# Own tests, then sign-off
test:
	@tests/step "layouts and netlists" $(MAKE) --no-print-directory layouts schematics
	@tests/step "generator rerun" $(MAKE) --no-print-directory rerun
	@tests/step "rings and dummies" $(MAKE) --no-print-directory check-rings
	@tests/step "own tests" tests/run
	@tests/step "signoff primitives" signoff run signoff/primitives.toml
	@tests/step "signoff tile" signoff run signoff/vva.toml

own-tests: layouts schematics
	tests/run

# Draw every cell twice and compare the two GDS files
rerun:
	@rm -rf build/rerun
	@for cell in $(CELLS); do \
		for copy in first second; do \
			mkdir -p build/rerun/$$copy; \
			PIGTAIL_CELL=$$cell PIGTAIL_OUT=build/rerun/$$copy $(MAGIC) layout/build.tcl \
				> build/rerun/$$copy/$$cell.log 2>&1 < /dev/null \
				|| { cat build/rerun/$$copy/$$cell.log; exit 1; }; \
			$(PYTHON) layout/post_gds.py build/rerun/$$copy/$$cell.gds || exit 1; \
		done; \
		$(PYTHON) check/gds_xor.py build/rerun/first/$$cell.gds build/rerun/second/$$cell.gds || exit 1; \
	done
	@echo "rerun: every cell drew the same twice"

# Check rings and dummies of every cell against its rule files, all cells
# before failing. A cell built of parts has one rule file for each part
# (CELL_PART.toml), since each part has its own ring.
check-rings: layouts
	@failed=""; \
	for cell in $(CELLS); do \
		rules=$$(ls check/rules/$$cell.toml check/rules/$${cell}_*.toml 2>/dev/null); \
		if [ -z "$$rules" ]; then echo "check-rings: $$cell has no rule file"; failed="$$failed $$cell"; fi; \
		for rule in $$rules; do \
			$(PYTHON) check/rings.py build/gds/$$cell.gds $$rule || failed="$$failed $$cell"; \
		done; \
	done; \
	if [ -n "$$failed" ]; then echo "check-rings: failed:$$failed"; exit 1; fi
	@echo "check-rings: every cell has its rings and dummies"

clean:
	rm -rf build
