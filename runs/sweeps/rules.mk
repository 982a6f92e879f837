# Long sweeps, outside CI. Each writes its runs under build/sweeps/ and its
# figures as CSV under runs/sweeps/. Pin them to your own cores, for example
# taskset -c 2-4 make sweep-schematic.

SWEEP_MODEL_RUNS ?= build/signoff/sampler/spec/model
SWEEP_SNDR_CSV ?= runs/sweeps/sndr_scan.csv

.PHONY: sweeps sweep-offset sweep-sndr sweep-schematic
sweeps: sweep-offset sweep-sndr sweep-schematic

# offset_mismatch at tt with 300 mismatch samples, extracted channel
sweep-offset: setup build/rtl/controller.vvp layout kit
	$(PYTHON) runs/sweeps/sweeps.py offset --samples 300
	$(PYTHON) runs/sweeps/sweeps.py offset-csv build/sweeps/offset300

# The model's SNDR and SFDR against input frequency, from the channels that
# every model run folder under SWEEP_MODEL_RUNS saved
sweep-sndr: setup
	$(PYTHON) -m model.scan $(SWEEP_MODEL_RUNS) --csv $(SWEEP_SNDR_CSV)

# Every bench that carries a row, at every corner, on the schematic
sweep-schematic: setup build/rtl/controller.vvp layout kit
	$(PYTHON) runs/sweeps/sweeps.py schematic
	$(PYTHON) runs/sweeps/sweeps.py schematic-csv
