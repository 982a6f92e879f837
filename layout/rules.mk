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
	python3 layout/merge_fingers.py $< $@
