# ============================================================================
# extract.mk  Extracted netlists of the drawn cells
# ============================================================================

EXTRACTED_CELLS := pad0p25 pad0p5 pad1 pad2 pad4 pad8 ind0p25 core
LEAF_SCHEMATICS := $(wildcard cells/pad*.spice cells/ind*.spice)

.PHONY: extracted

extracted: $(EXTRACTED_CELLS:%=build/extracted/%.spice) build/extracted/core.links

EXTRACT_SOURCES := $(LEAF_SCHEMATICS) layout/extract.py layout/resistance.py

# The core's schematic instantiates the pads and inductors, so every cell reads them too.
build/extracted/%.spice: build/gds/%.gds cells/%.spice $(EXTRACT_SOURCES)
	$(PYTHON) layout/extract.py $* --gds $< --schematic cells/$*.spice $(filter-out cells/$*.spice,$(LEAF_SCHEMATICS)) --out $@

# The core also writes the line drawn between its cells.
build/extracted/core.spice build/extracted/core.links &: build/gds/core.gds cells/core.spice $(EXTRACT_SOURCES)
	$(PYTHON) layout/extract.py core --gds $< --schematic cells/core.spice $(LEAF_SCHEMATICS) --out build/extracted/core.spice
