# ============================================================================
# layout.mk  Drawn core, its DRC and its picture
# ============================================================================

PYTHON_EXE ?= python3
GDS_CELLS  := pad0p25 pad0p5 pad1 pad2 pad4 pad8 ind0p25 core
GDS        := $(GDS_CELLS:%=build/gds/%.gds)

.PHONY: gds drc layout-png

# KLayout's own batch mode is the fallback where $(PYTHON_EXE) has no klayout module.
gds: $(GDS)

# The kit's PCells are drawn one run at a time on the machine: two fault
# copies that drew them together once lost a PCell module while loading it.
PCELL_LOCK ?= /tmp/lilstep-pcells.lock

$(GDS) &: layout/core.py
	mkdir -p build/gds
	if $(PYTHON_EXE) -c 'import klayout.db' 2>/dev/null; then \
	    flock $(PCELL_LOCK) $(PYTHON_EXE) layout/core.py build/gds; \
	else \
	    flock $(PCELL_LOCK) klayout -n sg13g2 -zz -rd folder=build/gds -r layout/core.py; \
	fi

# The kit's decks through signoff, every cell of the core configuration
drc: $(GDS)
	signoff run signoff/core.toml --only drc

layout-png: doc/core_layout.png

doc/core_layout.png: build/gds/core.gds doc/core_layout.py
	$(PYTHON_EXE) doc/core_layout.py build/gds/core.gds $@
