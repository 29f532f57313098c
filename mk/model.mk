# channel model targets

PYTHON ?= python3
CORNER ?= tt
MODEL_DIR ?= build/model
RESPONSE_POINTS ?=
DRAWS ?= 100
DRAWS_CORNER ?= tt_27C_1v80
DRAWS_JOBS ?= 2
DRAWS_DIR = build/trimwindow/dacscale_$(DRAWS_CORNER)
MODEL_DRAWS ?=

.PHONY: model modelplots modeldraws modelspread

# The trim population comes from the short bench's draws at the process's locked corner,
# which make modeldraws or make trimwindow leave in build/trimwindow.
model: gds
	signoff extract signoff/core.toml impscf_ota impscf_sc
	$(PYTHON) benches/model.py --corner "$(CORNER)" --extracted --folder $(MODEL_DIR)/$(CORNER)
	$(PYTHON) scripts/model_dies.py --corner "$(CORNER)" --extracted --folder $(MODEL_DIR)/$(CORNER) $(if $(MODEL_DRAWS),--draws "$(MODEL_DRAWS)")
	$(PYTHON) scripts/model_plots.py step $(MODEL_DIR)/$(CORNER)/parameters.json doc/img/model_step_$(CORNER).png

# short bench alone on DRAWS samples of one locked corner, into the folder that make trimwindow uses
# signoff's verdict on the margins is left to make trimwindow; model_dies.py reads every sample and refuses a bad one.
modeldraws: gds
	signoff extract signoff/core.toml impscf_ota impscf_sc
	-signoff sim crossings/impscf_trimwindow.toml dacscale --corner "$(DRAWS_CORNER)" --samples $(DRAWS) -j $(DRAWS_JOBS) --out $(DRAWS_DIR)
	git describe --always --dirty > $(DRAWS_DIR)/commit.txt

# model dies' spread of range and step beside the draws', at one locked corner
modelspread:
	$(PYTHON) scripts/model_dies.py --spread "$(DRAWS_CORNER)" --out $(MODEL_DIR)/spread_$(DRAWS_CORNER).json

# RESPONSE_POINTS names a file of transistor tone gains to add to the frequency response, and
# TRIM_SAMPLES a signoff run folder of the trim bench whose samples go on the offset trim
modelplots:
	$(PYTHON) scripts/model_plots.py figures $(MODEL_DIR)/tt $(if $(RESPONSE_POINTS),--points "$(RESPONSE_POINTS)") $(if $(TRIM_SAMPLES),--samples "$(TRIM_SAMPLES)")
