LAYOUT_SCRIPT := layout/khuta_core.py
LAYOUT_CELLS  := khuta_trim khuta_comparator khuta_clockgen
LAYOUT_GDS    := $(LAYOUT_CELLS:%=build/layout/%.gds)
PYTHON_EXE    ?= python3

.PHONY: layout layout-png layout-clean

# DRAWN CORE
# One script draws every cell; a cell is redrawn when the script or its netlists change.
layout: $(LAYOUT_GDS)

build/layout/khuta_trim.gds: spice/khuta_trim.spice
build/layout/khuta_comparator.gds: spice/khuta_comparator.spice
build/layout/khuta_clockgen.gds: spice/khuta_clockgen.spice spice/khuta_gates.spice

build/layout/%.gds: $(LAYOUT_SCRIPT)
	$(PYTHON_EXE) $(LAYOUT_SCRIPT) $*

# DATASHEET FIGURE
layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) doc/plot_layout.py

layout-clean:
	rm -rf build/layout
