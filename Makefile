CONFIG := signoff/buka.toml
CORNER ?= tt
BENCHES := checkerboard checkerboard_inverse address read snm_read snm_hold write sleep wake wake_forced active sa_offset

VENV := build/venv
PYTHON_PACKAGES := numpy scipy pytest matplotlib klayout

.PHONY: all netlists layout rule-check venv test check signoff main model plots datasheet-tables $(BENCHES)

all: netlists layout

include mk/sequencer.mk
include mk/crossings.mk

netlists: netlist/row_decoder.spice netlist/buka_sequencer.spice

netlist/row_decoder.spice: scripts/row_decoder.py
	python3 scripts/row_decoder.py

# DRAWN COLUMN
LAYOUT := build/layout/column.gds

layout: $(LAYOUT)

$(LAYOUT): scripts/column_layout.py $(VENV)/ready
	$(VENV)/bin/python scripts/column_layout.py --gds $@

# our own measure of LU.b and the wide-metal spacing rules on the column
rule-check: $(LAYOUT)
	$(VENV)/bin/python scripts/rule_check.py $(LAYOUT) --top column

doc/column_layout.png: $(LAYOUT) scripts/column_layout.py
	$(VENV)/bin/python scripts/column_layout.py --gds $(LAYOUT) --png $@

# one bench at one corner, for example: make read CORNER=ss_cold
$(BENCHES): all venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) $@ --corner $(CORNER)

main: all
	signoff sim $(CONFIG) checkerboard --corner tt

# MODEL
# The model bench at every corner, then the bit-failure curve from its parameter files.
MODEL_RUNS := build/model
CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot

model: all venv
	rm -rf $(MODEL_RUNS)
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim -j 5 $(CONFIG) model --corner $(CORNERS) --out $(MODEL_RUNS)
	$(VENV)/bin/python scripts/plot_bitfail.py $(MODEL_RUNS) --out doc/bitfail_vs_vdda.png

# DATASHEET PLOTS
# The read runs at 1.2 V and 27 C, outside its rows' own supply and temperatures, and every
# plot is of the nominal devices.
PLOTS := build/plots

plots: all venv
	rm -rf $(PLOTS) && mkdir -p $(PLOTS)
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) read --corner tt --at vdd=1.2 --at temp=27 --samples 0 --out $(PLOTS)/read
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) wake --corner tt --samples 0 --out $(PLOTS)/wake
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) snm_read snm_hold --corner tt --at vdd=1.08 --samples 0 --out $(PLOTS)/snm
	$(VENV)/bin/python scripts/plot_datasheet.py $(PLOTS)

# DATASHEET TABLES
# From the last signoff run of signoff/buka.toml, for example after make check; RUN names that
# run in the tables, as in make datasheet-tables RUN="the CI run of 75b42ab".
datasheet-tables: venv
	@test -n "$(RUN)" || { echo "datasheet-tables: name the run, RUN=..."; exit 1; }
	$(VENV)/bin/python scripts/datasheet_table.py build/signoff/buka/spec/values.csv --run "$(RUN)" \
	    --model-runs build/signoff/buka/spec/model

# Python packages go into a local virtual environment, so no HOME or user site is needed.
venv: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/python -m pip install --quiet $(PYTHON_PACKAGES)
	touch $@

test: venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" python3 -m pytest -q tests

# pytest, then signoff whole on every configuration; only a last line of SIGNOFF PASS is signed off
check: all test rule-check
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	    tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q -E '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

signoff: all venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $(CONFIG)
