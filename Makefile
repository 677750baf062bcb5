# Zebias

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PACKAGES := build/packages.stamp
GDS := build/gds/zebias_core.gds build/gds/zebias_mirror.gds build/gds/zebias_startup.gds build/gds/zebias_filter.gds build/gds/zebias_sinks.gds build/gds/zebias.gds
LVS := build/lvs/zebias.spice
OSDI := build/model/zebias.osdi
BENCH ?= dc
CORNER ?= tt

.PHONY: all test model signoff release layout views char tune robust vcp crossings gate noise-record plots datasheet sim clean

all: test signoff

# Install the pinned packages once, and again when the pins change
$(PACKAGES): requirements.txt
	@mkdir -p $(dir $@)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	@touch $@

test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

layout: $(GDS) $(LVS)

model: $(OSDI)

# Write the macro's LEF abstract with Magic and its xschem symbol, and check both against the GDS
views: layout
	$(LAYOUT_PYTHON) layout/zebias_views.py

# Compile the behavioural model for ngspice
$(OSDI): model/zebias.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Draw the cells in one run, and again only when the script changes
$(GDS) &: layout/zebias_layout.py
	$(LAYOUT_PYTHON) layout/zebias_layout.py

# The macro's schematic for LVS: the top schematic without the ideal capacitors that stand for its straps
$(LVS): cells/zebias.spice
	@mkdir -p $(dir $@)
	grep -v '^cw_' $< > $@

signoff: $(PACKAGES) layout model views
	@set -e; for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config; \
	done

char: $(PACKAGES)
	$(PYTHON) benches/char/characterise.py --work build/char

tune: $(PACKAGES)
	$(PYTHON) benches/char/tune.py --work build/tune

robust: $(PACKAGES)
	@set -e; for scan in spread headroom stack tilt retune long_units mismatch; do \
		echo "scan $$scan"; \
		$(PYTHON) benches/char/robust.py $$scan; \
	done

vcp: $(PACKAGES)
	$(PYTHON) benches/char/vcp_form.py characterise
	$(PYTHON) benches/char/vcp_form.py attempts

crossings: $(PACKAGES) layout
	$(PYTHON) benches/char/crossings.py

gate: layout
	signoff sim benches/char/gate.toml gate --corner $(CORNER) --samples 0

# Record the iout1 noise of each block at tt and ss_reslow_cold, and draw doc/plots/noise_blocks.png
noise-record: layout
	signoff sim benches/char/noise_blocks.toml noise_blocks --corner tt,ss_reslow_cold --samples 0 \
		--out build/noise_blocks/sim -j 2
	$(PYTHON) benches/char/noise_blocks.py
	$(PYTHON) doc/plots/plot_curves.py --noise-blocks build/noise_blocks

release: $(PACKAGES) layout model views
	@set -e; for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run --release $$config"; \
		signoff run $$config --release; \
	done

plots:
	$(PYTHON) doc/plots/plot_curves.py

# Write the datasheet tables, the README results, the model cards and the plots from the last make signoff
datasheet: $(PACKAGES)
	$(PYTHON) doc/tables.py
	$(PYTHON) model/cards.py
	$(PYTHON) doc/plots/plot_curves.py

sim: layout
	signoff sim signoff/zebias.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
