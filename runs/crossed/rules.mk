# Crossed corners: each block's shortest bench at the locked and crossed
# corners, one run a core, then build/crossed/table.md. Not part of CI.

CROSSED_CORES ?= 5,6,7

.PHONY: crossed
crossed: setup build/rtl/controller.vvp layout kit
	$(PYTHON) runs/crossed/crossed.py run --cores $(CROSSED_CORES)
