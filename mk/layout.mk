# Drawn core: one Magic Tcl script per leaf cell, run from build/layout

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))

.PHONY: layout

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# Magic keeps going after a Tcl error, so the GDS is removed first and checked afterwards.
build/layout/%.gds: layout/%.tcl $(wildcard layout/lib/*.tcl)
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "layout of $* was not written (build/layout/$*.log)"; exit 1; }

# Datasheet pictures of the drawn cells (committed, so run by hand after a layout change)
PYTHON_EXE ?= python3
.PHONY: layout-png
layout-png: layout
	@mkdir -p doc/img
	for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) scripts/layout_png.py build/layout/$$cell.gds doc/img/$$cell.png || exit 1; done

# OTA1 as the channel benches simulate it: signoff's Magic extraction of the drawn cell, with its
# parallel fingers merged into one instance each (scripts/merge_fingers.py; doc/notes/chan-07)
.PHONY: extracted
extracted: build/extracted/ota1_merged.spice

build/extracted/ota1_merged.spice: build/layout/ota1.gds build/netlists/ota1.spice scripts/merge_fingers.py
	signoff extract signoff/alcyra_core.toml ota1
	python3 scripts/merge_fingers.py build/extracted/ota1.spice --output $@
