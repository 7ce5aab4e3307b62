# ============================================================================
# datasheet.mk  Datasheet curves and tables
# ============================================================================

DATASHEET_CORNER := tt
MODEL_STATES     := build/signoff/lilstep.sim.model/spec/model/$(DATASHEET_CORNER)/model_states.csv

# Figures of one signoff run of each configuration, and the run's name
LILSTEP_VALUES ?= build/signoff/lilstep/spec/values.csv
CORE_VALUES    ?= build/signoff/core/spec/values.csv
DATASHEET_RUN  ?=
PLOT_RUN       ?=
FLOW_AREA      ?=
FLOW_CELLS     ?=

.PHONY: datasheet datasheet-tables

datasheet: setup gds extracted
	signoff sim $(CONFIG) model --corner $(DATASHEET_CORNER)
	$(PYTHON) doc/datasheet_plots.py $(MODEL_STATES) --out doc

datasheet-tables:
	$(PYTHON) doc/datasheet_tables.py --run "$(DATASHEET_RUN)" \
	    --values $(CONFIG) $(LILSTEP_VALUES) \
	    --values signoff/core.toml $(CORE_VALUES) \
	    --pending signoff/pending \
	    $(if $(PLOT_RUN),--plot-run "$(PLOT_RUN)") \
	    $(if $(FLOW_AREA),--flow-area $(FLOW_AREA)) \
	    $(if $(FLOW_CELLS),--flow-cells $(FLOW_CELLS)) \
	    --out doc/datasheet_tables.rst
