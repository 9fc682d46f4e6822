# diffvoter: cells, views, routed block, tests and sign-off

PYTHON ?= build/venv/bin/python
CELLS := dv_inv_1 dv_tie_1 dv_maj3_1 dv_fill_1 dv_ldcml_ug_1 dv_ldcml_maj3_1 dv_tmrdff_1 \
	dv_dcml_maj3_1 dv_dfcml_maj3_1 dv_buf_2 dv_setfilter_1
GDS := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := build/lef/dv_site.lef $(CELLS:%=build/lef/%.lef)
LAYOUT_SOURCES := diffvoter/template.py diffvoter/sizing.toml $(wildcard diffvoter/layout/*.py)

CORNERS := typ_1p20V_25C slow_1p08V_125C
LOGIC_CELLS := $(filter-out dv_fill_1,$(CELLS))
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
CHARACTERISER := $(wildcard diffvoter/characterise/*.py) diffvoter/characterise/tables.toml \
	diffvoter/library.py signoff/diffvoter.limits.toml
LIBS := $(CORNERS:%=build/lib/diffvoter_%.lib)

# Cells with logic, longest characterisation first, so that make -j2 starts
# the two corners of the slowest cell together and keeps both cores busy
LIBERTY_ORDER := dv_tmrdff_1 dv_dcml_maj3_1 dv_ldcml_maj3_1 dv_dfcml_maj3_1 dv_ldcml_ug_1 dv_maj3_1 \
	dv_setfilter_1 dv_buf_2 dv_inv_1 dv_tie_1
ifneq ($(sort $(LIBERTY_ORDER)),$(sort $(LOGIC_CELLS)))
$(error LIBERTY_ORDER must list exactly the cells with logic: $(LOGIC_CELLS))
endif
CHARACTERISED := $(foreach cell,$(LIBERTY_ORDER),$(CORNERS:%=build/char/%/$(cell).json))

# Verilog specify delays are the typical tables' entries at this point
VERILOG_CORNER := typ_1p20V_25C
VERILOG_POINT := --slew 0.2 --load 0.04

.PHONY: all venv cells views spacing extract liberty profile constraints kit-compare update-views figures \
	truth dfcml-ratio test signoff clean
.DELETE_ON_ERROR:

all: cells views liberty block

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --no-deps -r requirements.txt
	touch $@

# layouts
cells: $(GDS)

build/gds/%.gds: $(LAYOUT_SOURCES) build/venv/.done
	$(PYTHON) -m diffvoter.layout.export $* --out build/gds

# LEF abstracts, rebuilt into build/lef and compared with lef/ by signoff
views: $(BUILT_LEF)

build/lef/dv_site.lef: diffvoter/lef.py diffvoter/template.py build/venv/.done
	$(PYTHON) -m diffvoter.lef --site --out build/lef

build/lef/%.lef: build/gds/%.gds diffvoter/lef.py diffvoter/library.py
	$(PYTHON) -m diffvoter.lef $< --out build/lef

# storage-node spacing of every cell with a storage file
SPACING_CELLS := $(patsubst cells/%.storage,%,$(wildcard cells/*.storage))

spacing: $(SPACING_CELLS:%=build/spacing/%.txt)

build/spacing/%.txt: build/gds/%.gds cells/%.cdl cells/%.storage doc/spacing.rst diffvoter/rules/spacing.py build/venv/.done
	mkdir -p build/spacing
	$(PYTHON) -m diffvoter.rules.spacing $* --out $@

# extracted netlists, the ones that signoff simulates
extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(CELLS:%=cells/%.cdl) signoff/diffvoter.toml
	signoff extract signoff/diffvoter.toml $(CELLS)

# characterisation: one ngspice process for each cell and corner
define corner_rules
build/char/$(1)/%.json: build/extracted/%.spice $(CHARACTERISER) build/venv/.done
	$(PYTHON) -m diffvoter.characterise $$* --corner $(1) --netlist $$< --out build/char

build/lib/diffvoter_$(1).lib: $(LOGIC_CELLS:%=build/char/$(1)/%.json) diffvoter/liberty.py
	$(PYTHON) -m diffvoter.liberty $(LOGIC_CELLS:%=build/char/$(1)/%.json) --out $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

# Liberty at both corners and the Verilog models
liberty: $(CHARACTERISED) $(LIBS) build/verilog/.done

build/verilog/.done: build/lib/diffvoter_$(VERILOG_CORNER).lib diffvoter/verilog.py diffvoter/liberty.py
	rm -rf build/verilog
	$(PYTHON) -m diffvoter.verilog $< --out build/verilog $(VERILOG_POINT)
	touch $@

# transients and CPU seconds of each part of the characterisation, by cell and corner
RUN ?= the last make liberty of this work tree

profile: $(CHARACTERISED)
	$(PYTHON) -m diffvoter.characterise.report $(CHARACTERISED) --run "$(RUN)"

# setup, hold and CLK pulse widths of every precharged cell, which signoff does
# not simulate, and setup, hold, recovery and removal of the flip-flop, which
# signoff applies at one table point, applied to the extracted cells in ngspice
constraints: $(CORNERS:%=build/bench/constraints_%.txt)

build/bench/constraints_%.txt: build/lib/diffvoter_%.lib $(EXTRACTED) $(CHARACTERISER)
	$(PYTHON) -m diffvoter.characterise.bench $< --corner $* --out $@

# dv_inv_1 against the kit's sg13g2_inv_1, extracted and characterised alike
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

kit-compare: $(CORNERS:%=build/char/%/dv_inv_1.json) $(CORNERS:%=build/kit/%/sg13g2_inv_1.json)
	$(PYTHON) -m diffvoter.characterise.compare --ours $(CORNERS:%=build/char/%/dv_inv_1.json) \
	  --kit $(CORNERS:%=build/kit/%/sg13g2_inv_1.json) --kit-lef $(KIT_LEF) --out study/kit/dv_inv_1.rst

build/extracted/sg13g2_inv_1.spice:
	signoff extract signoff/diffvoter.toml sg13g2_inv_1

build/kit/%/sg13g2_inv_1.json: build/extracted/sg13g2_inv_1.spice $(CHARACTERISER) build/venv/.done
	$(PYTHON) -m diffvoter.characterise sg13g2_inv_1 --corner $* --netlist $< --out build/kit

update-views: views liberty
	cp $(BUILT_LEF) lef/
	mkdir -p lib verilog
	cp $(LIBS) lib/
	cp build/verilog/*.v verilog/

# Liberty figure tables of doc/characterisation.rst, from the committed Liberty files
figures: build/venv/.done
	$(PYTHON) -m diffvoter.figures

# logic of the layouts on Magic's own extraction, with no comparison to the
# schematic, so that a layout that fails lvs can still be simulated
TRUTH_CELLS ?= $(filter-out dv_fill_1 dv_tmrdff_1,$(CELLS))

truth: $(TRUTH_CELLS:%=build/gds/%.gds)
	$(PYTHON) -m diffvoter.characterise.truth $(TRUTH_CELLS) --gds build/gds --out build/truth

# input-to-feedback ratio of the DFCML voter, swept on its schematic; a
# sweep that chooses nothing still writes its table, then fails
STUDY_RUN ?= make dfcml-ratio in this work tree
dfcml-ratio: build/venv/.done
	$(PYTHON) -m diffvoter.study.dfcml_ratio --out study/dfcml_ratio.csv --run "$(STUDY_RUN)"

include block/flow.mk

# The tests that run long plain ngspice decks are one group and the rest
# another; the two groups run side by side, one core each, and the first
# group's report follows the second's.
PLAIN_DECK_TESTS := tests/test_figures.py tests/test_sequential.py tests/test_precharge_figures.py \
	tests/test_dfcml.py
test: build/venv/.done
	@mkdir -p build/test
	@$(PYTHON) -m pytest -q -p no:cacheprovider $(PLAIN_DECK_TESTS) > build/test/plain_decks.out 2>&1 & \
	plain=$$!; \
	$(PYTHON) -m pytest -q -p no:cacheprovider $(foreach file,$(PLAIN_DECK_TESTS),--ignore=$(file)) tests; \
	rest=$$?; \
	wait $$plain; decks=$$?; \
	echo "--- $(PLAIN_DECK_TESTS)"; cat build/test/plain_decks.out; \
	test $$rest -eq 0 && test $$decks -eq 0

signoff:
	signoff run signoff/diffvoter.toml

clean:
	rm -rf build/gds build/lef build/block build/signoff build/extracted build/char build/kit build/lib build/verilog \
	  build/bench build/spacing
