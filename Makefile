PYTHON ?= python3
RTL := $(addprefix rtl/,$(file < rtl/sources.txt))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CROSSINGS := ff_1v62_70c,ss_1v98_0c,ss_1v62_0c_low,ff_1v98_70c_high,tt_1v62_70c,tt_1v98_0c
CROSSING_BENCHES := startup vref dac leakage stability offset noise swing channel overrange

.PHONY: all deps tables rtl layout sim logic pytest test crossings plots records flow flow-plot clean

all: tables rtl layout

deps:
	@$(PYTHON) -c "import pytest, gdstk, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -r requirements.txt
	@for tool in ngspice iverilog vvp magic netgen klayout openroad yosys signoff; do \
		command -v $$tool >/dev/null || { echo "$$tool is missing: it is part of the machine's EDA set, not of the project"; exit 1; }; \
	done

tables: deps
	$(PYTHON) tables/device_tables.py --out build/tables

rtl: build/rtl/channel_control.vvp build/rtl/quad_control.vvp

# d_cosim takes the ports of the first top module it finds, so each build names its own
build/rtl/%.vvp: $(RTL) rtl/sources.txt
	@mkdir -p $(@D)
	iverilog -g2012 -s $* -o $@ $(RTL)

# the drawn core; the GDS stays in build/
layout: deps
	$(PYTHON) layout/core.py --out build/layout

sim: deps rtl layout
	signoff sim signoff/channel.toml channel --corner tt

logic: deps
	sh tb/run.sh 1
	sh tb/run.sh 4

pytest: deps
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each on every core; the others yield to the quad, whose trim bench is the
# longest single run, so that it ends near the rest
test: all pytest
	@mkdir -p build; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); priority=10; [ $$name = quad ] && priority=0; \
		(nice -n $$priority signoff run $$config > build/$$name.signoff.log 2>&1; \
			echo $$? > build/$$name.signoff.status) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); cat build/$$name.signoff.log; \
		[ "$$(cat build/$$name.signoff.status)" = 0 ] || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# outside CI: each block's shortest bench and the channel bench at the supply and temperature crossings
crossings: deps rtl layout
	@mkdir -p build
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 5 \
		--out build/signoff/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; \
	$(PYTHON) benches/crossings_table.py build/crossings.log --crossings benches/crossings.toml \
		--values build/signoff/crossings/spec/values.csv --command "make crossings" > doc/crossings.rst; exit $$status

# outside CI: the datasheet's plots from one run of the benches at tt
plots: deps rtl layout flow-plot
	rm -rf build/plots
	@# a row still pending ends the run with 1, while the plots need only its data, which plots.py checks
	-signoff sim signoff/channel.toml channel stability vref noise --corner tt --samples 0 -j 4 --out build/plots
	$(PYTHON) benches/plots.py build/plots/spec --out doc
	$${PYTHON_EXE:-$(PYTHON)} layout/picture.py --gds build/layout/core.gds --out doc/core-layout.png

# the trim logic through the stock OpenROAD flow into build/flow
FLOW_GDS := build/flow/results/sky130hd/channel_control/base/6_final.gds

flow: deps
	sh flow/run.sh
	sh flow/run.sh quad_control

$(FLOW_GDS): $(RTL) rtl/sources.txt flow/config.mk flow/channel_control.sdc flow/run.sh flow/timing.tcl
	sh flow/run.sh

flow-plot: $(FLOW_GDS)
	$${PYTHON_EXE:-$(PYTHON)} flow/picture.py --gds $(FLOW_GDS) --out doc/flow-layout.png

# outside CI: the model's records over full frames, on the parameters of a model bench run at tt
records: deps rtl layout
	rm -rf build/signoff/records
	signoff sim signoff/channel.toml model --corner tt --samples 0 --out build/signoff/records
	$(PYTHON) model/records.py --parameters build/signoff/records/spec/model/tt/parameters.json --out doc

clean:
	rm -rf build
