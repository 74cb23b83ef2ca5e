# codebias

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all deps sweep test pytest signoff bench clean

# nothing is built from source yet: the model, the logic's flow and the ladder's layout are pending
all:
	@echo "codebias: no built views yet (see signoff/pending)"

# python packages of the measurement scripts, installed once
deps:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

# whole generator swept at one corner
sweep: deps
	signoff sim signoff/codebias.toml sweep --corner $(CORNER) --samples 0

# any bench at one corner, e.g. make bench BENCH=step CORNER=ff_hot
bench: deps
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
