# biaxial-sampler: simulation and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SAMPLE40_RUN := build/signoff/sampler.sim.sample40/spec/sample40/tt

.PHONY: all sim test pytest signoff setup datasheet clean
all: sim

include rtl/rules.mk
include flow/rules.mk
include layout/rules.mk
include runs/crossed/rules.mk
include runs/sweeps/rules.mk

# Python packages that the measurements, the model and the tests import
setup: build/setup.stamp
build/setup.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@touch $@

# Whole sampler at typical, 40 MS/s, 9.375 MHz full-scale input. A missed
# row is printed but does not stop make, while a failed run does.
sim: setup build/rtl/controller.vvp layout kit
	$(PYTHON) -m sampler.simulate signoff/sampler.toml sample40 tt
	$(PYTHON) -m sampler.plot $(SAMPLE40_RUN)/sample40.dat build/sample40_tt.png

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup build/rtl/controller.vvp layout kit
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

test: pytest signoff

# Datasheet from the last sign-off run: the front matter, the rows, the plots
# and the flip-flop leakage, which needs the routed controller of `make flow`.
# A schematic sweep of a bench, `signoff sim signoff/sampler.toml BENCH
# --schematic --out build/sweeps/schematic/BENCH`, fills its schematic column.
SIGNOFF_FOLDER ?= build/signoff/sampler
DATASHEET_RUN ?= the sign-off run on commit $(shell git rev-parse --short HEAD)
CONTROLLER_NETLIST := build/flow/results/sky130hd/controller/base/6_final.v
KIT_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
KLAYOUT ?= klayout

datasheet: setup build/layout/sh_channel.gds
	$(KLAYOUT) -zz -r layout/snapshot.py -rd gds=build/layout/sh_channel.gds -rd png=doc/sh_channel_layout.png
	$(PYTHON) -m sampler.datasheet signoff/sampler.toml $(SIGNOFF_FOLDER) doc/datasheet.md --plots \
		--front doc/datasheet/front.md --measured doc/datasheet/measured.toml --schematic build/sweeps/schematic \
		--sweeps runs/sweeps --run "$(DATASHEET_RUN)" \
		--netlist $(CONTROLLER_NETLIST) --liberty $(KIT_LIBERTY)

clean:
	rm -rf build
