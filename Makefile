# codebias

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all sweep test pytest signoff bench clean

# nothing is built from source yet: the model, the logic's flow and the ladder's layout are pending
all:
	@echo "codebias: no built views yet (see signoff/pending)"

# whole generator swept at one corner
sweep:
	signoff sim signoff/codebias.toml sweep --corner $(CORNER) --samples 0

# any bench at one corner, e.g. make bench BENCH=step CORNER=ff_hot
bench:
	signoff sim signoff/codebias.toml $(BENCH) --corner $(CORNER) --samples 0

pytest:
	$(PYTHON) -m pytest tests -v

signoff: all
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

test: pytest signoff

clean:
	rm -rf build
