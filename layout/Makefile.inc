# Layout of the canary tile (included by the Makefile). Magic draws it from layout/canary_tile.tcl
# into build/layout (canary_tile.mag, bitcell.mag, canary_tile.gds), never into the source tree;
# signoff/canary_tile.toml judges it (DRC, LVS, extraction, the tile bench). `make layout-png`
# redraws the committed picture docs/canary_tile_layout.png from the built layout.

PDK_ROOT  ?= /opt/pdk
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout: build/layout/canary_tile.mag

build/layout/canary_tile.mag: layout/canary_tile.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/canary_tile.tcl \
	  >canary_tile.log 2>&1 || { cat canary_tile.log; exit 1; }
	@grep 'Magic DRC errors' build/layout/canary_tile.log
	@test -s build/layout/canary_tile.gds || { echo "no GDS written: see build/layout/canary_tile.log"; exit 1; }

layout-png: build/layout/canary_tile.mag docs/canary_tile_layout.tcl
	tclsh docs/canary_tile_layout.tcl build/layout docs/canary_tile_layout.png
