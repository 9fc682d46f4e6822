# Routed test block

BLOCK_BUILD = build/block
BLOCK_LEF_DIR ?= lef
BLOCK_GDS_DIR ?= build/gds
BLOCK_TECH_LEF ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
BLOCK_LAYER_MAP ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map
BLOCK_SITE_LEF = $(BLOCK_LEF_DIR)/dv_site.lef
BLOCK_LEFS = $(wildcard $(BLOCK_LEF_DIR)/dv_*.lef)
BLOCK_GDS = $(wildcard $(BLOCK_GDS_DIR)/dv_*.gds)
BLOCK_THREADS ?= 2
BLOCK_FILLERS_COMMAND = $(PYTHON) block/write_netlist.py --fillers
BLOCK_GRID_COMMAND = $(PYTHON) -c 'from diffvoter.template import TEMPLATE as t; print(t.m1_pitch, t.m2_pitch, t.m2_offset, t.rail_width)'

.PHONY: block
block: $(BLOCK_BUILD)/tmr_slice.odb $(BLOCK_BUILD)/tmr_slice.gds

# netlist
block/tmr_slice.v: block/instances.toml block/write_netlist.py diffvoter/library.py
	$(PYTHON) block/write_netlist.py

# place and route
# The LEF and GDS lists are expanded again in the recipes, after views and
# cells have run, because a clean tree has none of them when make starts.
$(BLOCK_BUILD)/tmr_slice.odb $(BLOCK_BUILD)/tmr_slice.def &: block/tmr_slice.tcl block/tmr_slice.v block/instances.toml $(BLOCK_LEFS) diffvoter/template.py | views
	@test -n "$(PDK_ROOT)" || { echo "flow.mk: PDK_ROOT is not set"; exit 1; }
	mkdir -p $(BLOCK_BUILD)
	rm -f $(BLOCK_BUILD)/tmr_slice.odb $(BLOCK_BUILD)/tmr_slice.def
	TECH_LEF="$(BLOCK_TECH_LEF)" SITE_LEF="$(BLOCK_SITE_LEF)" CELL_LEFS="$(BLOCK_LEFS)" \
	NETLIST=block/tmr_slice.v FILLERS="$$($(BLOCK_FILLERS_COMMAND))" BLOCK_GRID="$$($(BLOCK_GRID_COMMAND))" \
	BLOCK_ODB=$(BLOCK_BUILD)/tmr_slice.odb BLOCK_DEF=$(BLOCK_BUILD)/tmr_slice.def \
	BLOCK_DRC_REPORT=$(BLOCK_BUILD)/tmr_slice_drc.rpt \
	openroad -exit -no_init -no_splash -threads $(BLOCK_THREADS) -log $(BLOCK_BUILD)/tmr_slice.log block/tmr_slice.tcl

# stream
$(BLOCK_BUILD)/tmr_slice.gds: block/stream_gds.py $(BLOCK_BUILD)/tmr_slice.def $(BLOCK_GDS) | cells
	$(PYTHON) block/stream_gds.py --def $(BLOCK_BUILD)/tmr_slice.def --layer-map $(BLOCK_LAYER_MAP) \
	  --lef $(BLOCK_TECH_LEF) --lef $(BLOCK_SITE_LEF) $(addprefix --lef ,$(filter-out $(BLOCK_SITE_LEF),$(BLOCK_LEFS))) \
	  --output $@ $(BLOCK_GDS)
