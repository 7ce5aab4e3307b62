# ============================================================================
# extract.mk  Extracted netlists of the drawn cells
# ============================================================================

EXTRACTED_CELLS := pad0p25 pad0p5 pad1 pad2 pad4 pad8 ind0p25 core
LEAF_SCHEMATICS := $(wildcard cells/pad*.spice cells/ind*.spice)

.PHONY: extracted

extracted: $(EXTRACTED_CELLS:%=build/extracted/%.spice) build/extracted/core.links

# The core's schematic instantiates the pads and inductors, so every cell reads
# them too. A cell that places other drawn cells gets its links file as well.
build/extracted/%.spice build/extracted/%.links: build/gds/%.gds cells/%.spice $(LEAF_SCHEMATICS) layout/extract.py layout/resistance.py
	$(PYTHON) layout/extract.py $* --gds $< --schematic cells/$*.spice $(filter-out cells/$*.spice,$(LEAF_SCHEMATICS)) --out build/extracted/$*.spice
