# diffvoter: cells, views, routed block, tests and sign-off

PYTHON ?= build/venv/bin/python
CELLS := dv_inv_1 dv_tie_1 dv_maj3_1 dv_fill_1
GDS := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := build/lef/dv_site.lef $(CELLS:%=build/lef/%.lef)
LAYOUT_SOURCES := diffvoter/template.py diffvoter/sizing.toml $(wildcard diffvoter/layout/*.py)

.PHONY: all venv cells views update-views test signoff clean

all: cells views block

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

update-views: views
	cp $(BUILT_LEF) lef/

include block/flow.mk

test: build/venv/.done
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/diffvoter.toml

clean:
	rm -rf build/gds build/lef build/block build/signoff build/extracted
