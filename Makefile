# codebias

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic

.PHONY: all layout picture deps plot-deps plots sweep test pytest signoff bench clean

# the model and the logic's flow are pending
all: layout

# ladder layout from the kit's device generators, drawn headless
layout: build/layout/codebias_ladder.gds

build/layout/codebias_ladder.gds: layout/codebias_ladder.tcl
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/codebias_ladder.tcl

# layout picture for the README, committed with its generator
picture: layout
	$(PYTHON) tools/layout_png.py

# python packages of the measurement scripts, installed once
deps:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

# matplotlib for the datasheet's curves only
plot-deps: deps
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

# datasheet curves and doc/plots.md, from the benches at the three corners
plots: plot-deps layout
	$(PYTHON) tools/plots.py

# whole generator swept at one corner
sweep: deps layout
	signoff sim signoff/codebias.toml sweep --corner $(CORNER) --samples 0

# any bench at one corner, e.g. make bench BENCH=step CORNER=ff_hot
bench: deps layout
	signoff sim signoff/codebias.toml $(BENCH) --corner $(CORNER) --samples 0

pytest: deps
	$(PYTHON) -m pytest tests -v

signoff: all deps
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

test: pytest signoff

clean:
	rm -rf build
