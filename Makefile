# Zebias

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= dc
CORNER ?= tt

.PHONY: all test signoff char tune crossings plots sim clean

all: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config; \
	done

char:
	$(PYTHON) benches/char/characterise.py --work build/char

tune:
	$(PYTHON) benches/char/tune.py --work build/tune

crossings:
	$(PYTHON) benches/char/crossings.py

plots:
	$(PYTHON) doc/plots/plot_curves.py

sim:
	signoff sim signoff/zebias.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
