# lvref flow
PYTHON ?= .venv/bin/python
HDL21_PYTHON ?= .venv-hdl21/bin/python
export PYTHONPATH := $(CURDIR)

LAYOUT_SOURCES := $(wildcard skylayout/*.py) generators/lvref_layout.py params/lvref.toml
NETLIST_SOURCES := skylayout/params.py generators/lvref_netlist.py params/lvref.toml

.PHONY: all views signoff test pending clean

all: signoff

views: build/netlist/lvref.spice build/gds/lvref.gds build/lef/lvref.lef

build/netlist/lvref.spice: $(NETLIST_SOURCES)
	$(HDL21_PYTHON) generators/lvref_netlist.py params/lvref.toml $@

build/gds/lvref.gds build/lef/lvref.lef &: $(LAYOUT_SOURCES)
	$(PYTHON) generators/lvref_layout.py params/lvref.toml build/gds/lvref.gds build/lef/lvref.lef

signoff: views
	signoff run signoff/lvref.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: views
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff
	$(MAKE) pending

clean:
	rm -rf build
