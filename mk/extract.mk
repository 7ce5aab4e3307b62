# ============================================================================
# extract.mk  Extracted netlists of the drawn cells
# ============================================================================

EXTRACTED_CELLS := pad0p25 pad0p5 pad1 pad2 pad4 pad8 core
PAD_SCHEMATICS  := $(wildcard cells/pad*.spice)

.PHONY: extracted

extracted: $(EXTRACTED_CELLS:%=build/extracted/%.spice)

# The core's schematic instantiates the pads, so every cell reads them too.
build/extracted/%.spice: build/gds/%.gds cells/%.spice $(PAD_SCHEMATICS) layout/extract.py
	$(PYTHON) layout/extract.py $* --gds $< --schematic cells/$*.spice $(filter-out cells/$*.spice,$(PAD_SCHEMATICS)) --out $@
