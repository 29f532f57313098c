# channel model targets

PYTHON ?= python3
CORNER ?= tt
MODEL_DIR ?= build/model
RESPONSE_POINTS ?=

.PHONY: model modelplots

model: gds
	signoff extract signoff/core.toml impscf_ota impscf_sc
	$(PYTHON) benches/model.py --corner "$(CORNER)" --extracted --folder $(MODEL_DIR)/$(CORNER)
	$(PYTHON) scripts/model_dies.py --corner "$(CORNER)" --extracted --folder $(MODEL_DIR)/$(CORNER)
	$(PYTHON) scripts/model_plots.py step $(MODEL_DIR)/$(CORNER)/parameters.json doc/img/model_step_$(CORNER).png

# RESPONSE_POINTS names a file of transistor tone gains to add to the frequency response, and
# TRIM_SAMPLES a signoff run folder of the trim bench whose samples go on the offset trim
modelplots:
	$(PYTHON) scripts/model_plots.py figures $(MODEL_DIR)/tt $(if $(RESPONSE_POINTS),--points "$(RESPONSE_POINTS)") $(if $(TRIM_SAMPLES),--samples "$(TRIM_SAMPLES)")
