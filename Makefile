# ==============================================================================
# Makefile    netlists, channel, lane and tests of microburst-receiver
# ==============================================================================

PYTHON   ?= python3
CELLS    := $(sort $(basename $(notdir $(wildcard cells/*.sch))))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM   := xschem --rcfile xschemrc --tcl 'set undo_type memory' -n -s -q -x

.PHONY: all deps netlists channel lane test clean

all: netlists channel

# ------------------------------------------------------------------------------
# Leaf cells from xschem
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch xschemrc cells/nfet.sym cells/pfet.sym
	@mkdir -p build/netlist "$${HOME:-/root}/.xschem"
	$(XSCHEM) -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "xschem wrote no subcircuit $*"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; exit 1; }

# ------------------------------------------------------------------------------
# Channel ladder, generated from the RLGC values
# ------------------------------------------------------------------------------

channel: spice/channel.sp

spice/channel.sp: channel/rlgc.toml microburst/channel.py
	$(PYTHON) -m microburst.channel

# ------------------------------------------------------------------------------
# Lane and tests
# ------------------------------------------------------------------------------

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

lane: deps all
	signoff sim signoff/microburst.toml lane --corner tt

test: deps all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
