PYTHON ?= python3
RTL := rtl/channel_pkg.sv rtl/frame_sequencer.sv rtl/trim_search.sv rtl/channel_control.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CROSSINGS := ff_1v62_70c,ss_1v98_0c,ss_1v62_0c_low,ff_1v98_70c_high,tt_1v62_70c,tt_1v98_0c
CROSSING_BENCHES := startup vref dac leakage stability offset noise swing channel

.PHONY: all deps tables rtl layout sim pytest test crossings clean

all: tables rtl layout

deps:
	@$(PYTHON) -c "import pytest, gdstk" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -r requirements.txt
	@for tool in ngspice iverilog vvp magic netgen klayout signoff; do \
		command -v $$tool >/dev/null || { echo "$$tool is missing: it is part of the machine's EDA set, not of the project"; exit 1; }; \
	done

tables: deps
	$(PYTHON) tables/device_tables.py --out build/tables

rtl: build/rtl/channel_control.vvp

build/rtl/channel_control.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL)

# the drawn core; the GDS stays in build/
layout: deps
	$(PYTHON) layout/core.py --out build/layout

sim: deps rtl layout
	signoff sim signoff/channel.toml channel --corner tt

pytest: deps
	$(PYTHON) -m pytest -q tests

test: all pytest
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# outside CI: each block's shortest bench and the channel bench at the supply and temperature crossings
crossings: deps rtl layout
	@mkdir -p build
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 5 \
		--out build/signoff/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; \
	$(PYTHON) benches/crossings_table.py build/crossings.log --crossings benches/crossings.toml \
		--values build/signoff/crossings/spec/values.csv --command "make crossings" > doc/crossings.rst; exit $$status

clean:
	rm -rf build

# outside CI: the model's records over full frames, on the parameters of a model bench run at tt
.PHONY: records
records: deps rtl layout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir matplotlib
	rm -rf build/signoff/records
	signoff sim signoff/channel.toml model --corner tt --samples 0 --out build/signoff/records
	$(PYTHON) model/records.py --parameters build/signoff/records/spec/model/tt/parameters.json --out doc
