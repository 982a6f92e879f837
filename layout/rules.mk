# Drawn channel: the GDS, and the schematics that LVS compares it with

KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT_CELLS := sh_channel sh_ota sh_cmfb

.PHONY: layout drawn
layout: drawn build/layout/sh_channel_merged.spice
drawn: build/layout/sh_channel.gds $(LAYOUT_CELLS:%=build/layout/%.spice)

build/layout/sh_channel.gds: layout/sh_channel.py
	@mkdir -p $(@D)
	$(KLAYOUT_PYTHON) layout/sh_channel.py $@

# The drawn cells carry their own wiring, so the estimated wire loads (cw*)
# are left out of the schematics that LVS reads.
build/layout/%.spice: cells/%.spice
	@mkdir -p $(@D)
	grep -v '^cw[0-9]' $< > $@

# The whole-circuit benches simulate Magic's extraction with each device's
# fingers merged into one instance, which keeps their runs within the CI's time.
build/extracted/sh_channel.spice: build/layout/sh_channel.gds $(LAYOUT_CELLS:%=build/layout/%.spice)
	signoff extract signoff/channel.toml sh_channel

build/layout/sh_channel_merged.spice: build/extracted/sh_channel.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

# Kit logic cells, likewise from Magic's extraction with merged fingers; the
# list is the one in layout/kit.toml
KIT_CELLS := $(shell sed -n 's/^name = "sky130_fd_sc_hd__\(.*\)"$$/\1/p' layout/kit.toml)
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/sky130_fd_sc_hd__%.spice)

.PHONY: kit
kit: $(KIT_CELLS:%=build/kit/sky130_fd_sc_hd__%.spice)

$(KIT_EXTRACTED) &:
	signoff extract layout/kit.toml $(KIT_CELLS:%=sky130_fd_sc_hd__%)

build/kit/%.spice: build/extracted/%.spice layout/merge_fingers.py
	@mkdir -p $(@D)
	$(PYTHON) layout/merge_fingers.py $< $@
