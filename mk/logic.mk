# trim logic targets

PYTHON ?= python3
LOGIC_DIR ?= build/logic

.PHONY: logic logicsim logicreset flow

logic: logicsim logicreset flow

logicsim:
	$(PYTHON) scripts/trim_logic.py sim --out $(LOGIC_DIR)/sim

logicreset:
	$(PYTHON) scripts/trim_logic.py reset --out $(LOGIC_DIR)/reset

flow:
	$(PYTHON) scripts/trim_flow.py --out $(LOGIC_DIR)/flow
