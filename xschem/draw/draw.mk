# Leaf schematics and symbols, drawn by the scripts in this folder

DRAW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
DRAW_SCRIPTS := $(wildcard $(DRAW_DIR)draw_*.py)

.PHONY: schematics

schematics:
	@for script in $(DRAW_SCRIPTS); do \
		echo "python3 $$script"; \
		PDK_ROOT=$(or $(PDK_ROOT),/opt/pdk) python3 $$script || exit 1; \
	done
