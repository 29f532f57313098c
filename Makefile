# impscf make targets

PYTHON ?= python3
CORNER ?= tt
VDD ?=
TEMP ?=
SEED ?= 1
DRAWS ?= 50
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables sim trim gds macro layout plots test pytest signoff pending switches clock phaseloads ota injection trimfit dacunit crossings times response biascurrents trimwindow scalesensitivity

all: test

tables:
	$(PYTHON) scripts/tables.py

sim:
	$(PYTHON) scripts/sim.py "$(CORNER)" "$(VDD)" "$(TEMP)"

trim:
	$(PYTHON) benches/trim.py --corner "$(CORNER)" --seed "$(SEED)"

# drawn core
gds:
	$(PYTHON) layout/impscf_bias.py
	$(PYTHON) layout/impscf_ota.py
	$(PYTHON) layout/impscf_sc.py
	$(PYTHON) layout/impscf_clkgen.py
	@# A bias layout that fails LVS writes no merged netlist, so the benches that need it stop.
	rm -f build/extracted/impscf_bias_merged.spice
	-signoff extract signoff/core.toml impscf_bias && \
		$(PYTHON) scripts/merge_fingers.py build/extracted/impscf_bias.spice build/extracted/impscf_bias_merged.spice

# hard macro, assembled from the cells' GDS
macro: gds
	$(PYTHON) layout/impscf.py

layout: macro
	signoff run signoff/core.toml
	signoff run signoff/impscf_macro.toml
	signoff sim signoff/impscf.toml step loop1 loop2 --corner tt_27C_1v80

plots: macro
	$(PYTHON) layout/plot.py build/gds/impscf_bias.gds doc/img/impscf_bias_layout.png
	$(PYTHON) layout/plot.py build/gds/impscf_ota.gds doc/img/impscf_ota_layout.png
	$(PYTHON) layout/plot.py build/gds/impscf_sc.gds doc/img/impscf_sc_layout.png
	$(PYTHON) layout/plot.py build/gds/impscf_clkgen.gds doc/img/impscf_clkgen_layout.png
	$(PYTHON) layout/plot.py build/gds/impscf.gds doc/img/impscf_layout.png

# design benches outside CI
switches: gds
	signoff extract signoff/core.toml impscf_sc
	$(PYTHON) scripts/switch_bench.py

clock:
	$(PYTHON) scripts/clock_bench.py

# phase loads that the clock generator's bench puts on each output
phaseloads: gds
	signoff extract signoff/core.toml impscf_sc
	$(PYTHON) scripts/phase_loads.py

ota:
	$(PYTHON) scripts/ota_bench.py --corner "$(CORNER)"

injection: gds
	signoff extract signoff/core.toml impscf_clkgen impscf_ota impscf_sc
	$(PYTHON) scripts/injection_bench.py

crossings: gds
	signoff extract signoff/core.toml impscf_clkgen impscf_ota impscf_sc
	$(PYTHON) scripts/crossings.py

# trim window over mismatch: the short bench on 100 draws a corner, trimrange on 8 of them
trimwindow: gds
	signoff extract signoff/core.toml impscf_clkgen impscf_ota impscf_sc
	$(PYTHON) scripts/trim_window.py

dacunit:
	$(PYTHON) scripts/dac_unit_bench.py

biascurrents:
	$(PYTHON) scripts/bias_currents.py

# spread of the trim DAC's scale: sensitivities on the schematic, draws on the extracted OTA
scalesensitivity: gds
	signoff extract signoff/core.toml impscf_clkgen impscf_ota impscf_sc
	$(PYTHON) scripts/dac_scale_sensitivity.py --corner "$(CORNER)" --draws "$(DRAWS)" --seed "$(SEED)" --extracted

trimfit: gds
	signoff extract signoff/core.toml impscf_clkgen impscf_ota impscf_sc
	$(PYTHON) scripts/trim_fit_check.py --corner "$(CORNER)" --seed "$(SEED)" --extracted

# channel model and trim logic
include mk/model.mk
include mk/logic.mk

# transistor points of the frequency response, outside CI
response: gds
	signoff extract signoff/core.toml impscf_clkgen impscf_ota impscf_sc
	$(PYTHON) scripts/response_points.py --corner "$(CORNER)"

# tests and sign-off
# Each part prints its own wall time, so the CI log gives the cost of every part.
test:
	@for part in gds macro pytest signoff pending times; do \
		started=$$(date +%s); \
		$(MAKE) --no-print-directory $$part || exit 1; \
		echo "make $$part took $$(( $$(date +%s) - started )) s"; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		started=$$(date +%s); \
		signoff run $$config || exit 1; \
		echo "signoff run $$config took $$(( $$(date +%s) - started )) s"; \
	done

times:
	$(PYTHON) scripts/bench_times.py

pending:
	@echo "Open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi
