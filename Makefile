# ============================================================================
# Makefile  Build, tests and benches of lilstep
# ============================================================================

PYTHON ?= python3
CONFIG := signoff/lilstep.toml

include mk/logic.mk
include mk/layout.mk
include mk/extract.mk
include mk/flow.mk
include mk/datasheet.mk

.PHONY: packages setup test calibrate signoff crossings line-inductance clean

# ---- Set-up --------------------------------------------------------------------

packages:
	$(PYTHON) -m pip install --quiet -r requirements.txt

setup: packages cosim

# ---- Tests and benches ---------------------------------------------------------

test: setup
	$(PYTHON) -m pytest -q tests

calibrate: setup gds extracted
	signoff sim $(CONFIG) calibrate --corner tt

signoff: setup gds extracted
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do signoff run $$config || exit 1; done

# ---- Outside CI ----------------------------------------------------------------

crossings: setup
	$(PYTHON) -m lilstep.crossings

# The rf bench on the pads strung through the line's own inductance, which
# capacitance-only extraction leaves out
line-inductance: setup gds extracted
	$(PYTHON) -m lilstep.line_inductance tt ss_hot ff_hot

clean:
	rm -rf build
