# codebias

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
MAGIC ?= magic

.PHONY: all layout picture flow drive deps sweep test pytest signoff bench clean

# the model is pending
all: layout

# ladder layout from the kit's device generators, drawn headless
layout: build/layout/codebias_ladder.gds

build/layout/codebias_ladder.gds: layout/codebias_ladder.tcl
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/codebias_ladder.tcl

# layout picture for the README, committed with its generator
picture: layout
	$(PYTHON) tools/layout_png.py

# switch drive through the stock OpenROAD flow, into build/flow
flow:
	bash flow/run.sh

# drive cell from the flow's routed netlist, committed with its generator
drive:
	$(PYTHON) cells/codebias_drive.py build/flow/results/sky130hd/codebias_drive/base/6_final.v

# python packages of the measurement scripts, installed once
deps:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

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
