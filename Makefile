# lvref flow
PYTHON ?= .venv/bin/python
HDL21_PYTHON ?= .venv-hdl21/bin/python
export PYTHONPATH := $(CURDIR)

LAYOUT_SOURCES := $(wildcard skylayout/*.py) $(wildcard generators/lvref_cells/*.py) generators/lvref_parameters.py generators/lvref_layout.py params/lvref_buffered.toml
NETLIST_SOURCES := skylayout/params.py generators/lvref_parameters.py generators/lvref_netlist.py generators/lvref_buffered.py params/lvref_buffered.toml
BUFFERED_SOURCES := skylayout/params.py generators/lvref_parameters.py generators/lvref_netlist.py generators/lvref_buffered.py params/lvref_buffered.toml
PRIMITIVES := pair_interdigitated pair_centroid pair_pfet mirror res_array mim_array pair_three mirror_three res_three
PRIMITIVE_LAYOUT_SOURCES := $(wildcard skylayout/*.py) generators/primitives_layout.py params/primitives.toml
PRIMITIVE_NETLIST_SOURCES := skylayout/params.py generators/lvref_parameters.py generators/lvref_netlist.py generators/primitives_netlist.py params/primitives.toml
EXAMPLE := tail_pair
LAYOUTS := build/gds/lvref.gds $(PRIMITIVES:%=build/gds/%.gds) build/gds/$(EXAMPLE).gds

.PHONY: all views check-layout characterise comparison startup-study crossings signoff test pending clean

all: signoff

views: build/netlist/lvref.spice build/netlist/lvref_buffered.spice build/gds/lvref.gds build/lef/lvref.lef \
	$(PRIMITIVES:%=build/netlist/%.spice) $(PRIMITIVES:%=build/gds/%.gds) build/gds/$(EXAMPLE).gds

# lvref is the buffered gate, written by the same generator as its schematic top
build/netlist/lvref.spice: $(NETLIST_SOURCES)
	$(HDL21_PYTHON) generators/lvref_buffered.py params/lvref_buffered.toml $@ --top lvref

# schematic top of the buffered gate, beside the signed-off lvref cell
build/netlist/lvref_buffered.spice: $(BUFFERED_SOURCES)
	$(HDL21_PYTHON) generators/lvref_buffered.py params/lvref_buffered.toml $@

build/gds/lvref.gds build/lef/lvref.lef &: $(LAYOUT_SOURCES)
	$(PYTHON) generators/lvref_layout.py params/lvref_buffered.toml build/gds/lvref.gds build/lef/lvref.lef

# test instances of the layout primitives
$(PRIMITIVES:%=build/netlist/%.spice): build/netlist/%.spice: $(PRIMITIVE_NETLIST_SOURCES)
	$(HDL21_PYTHON) generators/primitives_netlist.py params/primitives.toml $* $@

$(PRIMITIVES:%=build/gds/%.gds): build/gds/%.gds: $(PRIMITIVE_LAYOUT_SOURCES)
	$(PYTHON) generators/primitives_layout.py params/primitives.toml $* $@

# worked example of the user page, a cell of two primitives with a hand-written netlist beside its script
build/gds/$(EXAMPLE).gds: $(wildcard skylayout/*.py) examples/$(EXAMPLE)/$(EXAMPLE).py
	$(PYTHON) examples/$(EXAMPLE)/$(EXAMPLE).py $@

# guard rings and dummies of every built layout
check-layout: $(LAYOUTS)
	$(PYTHON) -m skylayout.check $(LAYOUTS)

# pair study, L-ratio sweep, equation check and comparison, written to doc/
characterise:
	$(PYTHON) characterise/study.py characterise

# start-up, return ratio, bias and mismatch of the buffered gate, written to doc/
startup-study:
	$(PYTHON) characterise/startup.py

# op bench and both start-up benches at the 40 corner crossings of the extracted lvref, written to doc/
crossings: views
	$(PYTHON) characterise/crossings.py

comparison:
	$(PYTHON) characterise/study.py comparison --output build/comparison.md

signoff: views check-layout
	signoff run signoff/lvref.toml
	signoff run signoff/primitives.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: views
	$(PYTHON) -m pytest -q tests
	$(MAKE) comparison
	$(MAKE) signoff
	$(MAKE) pending
	@cat build/comparison.md

clean:
	rm -rf build
