PYTHON ?= python3
RTL := rtl/channel_pkg.sv rtl/frame_sequencer.sv rtl/trim_search.sv rtl/channel_control.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps tables rtl layout sim pytest test clean

all: tables rtl layout

deps:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -r requirements.txt
	@for tool in ngspice iverilog vvp signoff; do \
		command -v $$tool >/dev/null || { echo "$$tool is missing: it is part of the machine's EDA set, not of the project"; exit 1; }; \
	done

tables: deps
	$(PYTHON) tables/device_tables.py --out build/tables

rtl: build/rtl/channel_control.vvp

layout: deps
	$(PYTHON) layout/core.py

build/rtl/channel_control.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL)

sim: deps rtl
	signoff sim signoff/channel.toml channel --corner tt

pytest: deps
	$(PYTHON) -m pytest -q tests

test: all pytest
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
