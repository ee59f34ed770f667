# Drawn layouts: hamcap/layout.py writes each cell's GDS and its schematic as
# drawn (wire loads left to extraction) into build/gds/
#   make layout
#   make layout-plot        doc/CELL.png, outside CI
#   make core-extracted     build/extracted/core.spice, a drop-in for core

LAYOUT_CELLS := core_trial core
LAYOUT_SOURCES := hamcap/layout.py hamcap/artwork.py hamcap/schematic.py hamcap/pcells.py $(wildcard cells/*.sp)

.PHONY: layout layout-plot core-extracted
all: layout

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: $(LAYOUT_SOURCES)
	$(PYTHON) -m hamcap.layout $* $@

layout-plot: $(LAYOUT_CELLS:%=doc/%.png)

doc/%.png: build/gds/%.gds
	$${PYTHON_EXE:-python3} -m hamcap.plot_layout $< $@

core-extracted: build/gds/core.gds
	signoff extract signoff/core.toml core
