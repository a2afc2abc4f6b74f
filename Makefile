# ==============================================================================
# Makefile    netlists, channel, lane and tests of microburst-receiver
# ==============================================================================

PYTHON   ?= python3
CELLS    := $(sort $(basename $(notdir $(wildcard cells/*.sch))))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
RTL      := $(sort $(wildcard rtl/*.sv))
XSCHEM   := xschem --rcfile xschemrc --tcl 'set undo_type memory' -n -s -q -x

.PHONY: all deps netlists channel rtl lane lane-wire2 edge-full edge-full-ss edge-full-tt edge-full-ff lane-variants lane-variants-ss lane-variants-tt lane-variants-ff flow flow-drc flow-gcd test clean

all: netlists channel rtl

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
# Logic: lint, then a generic synthesis that must leave no latch and no
# unmapped cell
# ------------------------------------------------------------------------------

rtl: build/rtl/lint.stamp build/rtl/rx_logic.v

build/rtl/lint.stamp: $(RTL)
	@mkdir -p build/rtl
	verilator --lint-only -Wall --top-module rx_logic $(RTL)
	@touch $@

SYNTH := read_slang --top rx_logic $(RTL); \
         synth -top rx_logic -flatten; \
         select -assert-none t:$$dlatch t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$_SR_*; \
         select -assert-none t:* t:$$_* %d; \
         stat; write_verilog -noattr build/rtl/rx_logic.v.tmp

build/rtl/rx_logic.v: $(RTL)
	@mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p '$(SYNTH)' >/dev/null
	@mv $@.tmp $@

# ------------------------------------------------------------------------------
# Lane
# ------------------------------------------------------------------------------

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

lane: deps all
	signoff sim signoff/microburst.toml lane --corner tt

# Every estimated wire load doubled, in a folder of its own
lane-wire2: deps all
	OMP_NUM_THREADS=1 signoff sim signoff/microburst.toml lane --corner tt --at wscale=2 --out build/signoff/lane-wire2

# The edge bench with band 1's edge deck and the skew path decks in both bands and
# either side of the nearest coarse boundary, figures that no row holds
# (make -j3 edge-full runs the corners side by side)
edge-full: edge-full-ss edge-full-tt edge-full-ff

edge-full-ss edge-full-tt edge-full-ff: edge-full-%: deps all
	EDGE_FULL=1 OMP_NUM_THREADS=1 signoff sim signoff/microburst.toml edge --corner $* --out build/signoff/edge-full-$*

# The model's worst stimulus variant, the committed one and two more at each corner,
# and the worst at ss with the trimmed comparator offset of an offset bench run beside
# it, each corner in a folder of its own (make -j3 lane-variants runs them side by side).
# The rows of signoff sim read unprefixed figures, which a variant run does not print,
# so its verdict is left aside and microburst.variants judges each log instead.
VARIANTS_SS ?= worst,offset,vref10,0,10
VARIANTS    ?= worst,0,10
OFFSET_RUN  := build/signoff/lane-variants-offset
VARIANT_LOG  = build/signoff/lane-variants-$(1)/spec/lane/$(1)/command.log

lane-variants: lane-variants-ss lane-variants-tt lane-variants-ff
	$(PYTHON) -m microburst.variants ss $(call VARIANT_LOG,ss) tt $(call VARIANT_LOG,tt) ff $(call VARIANT_LOG,ff)

lane-variants-ss: deps all
	OMP_NUM_THREADS=1 signoff sim signoff/microburst.toml offset --corner ss --out $(OFFSET_RUN)
	-LANE_VARIANTS=$(VARIANTS_SS) LANE_OFFSET_LOG=$(OFFSET_RUN)/spec/offset/ss/command.log OMP_NUM_THREADS=1 \
	    signoff sim signoff/microburst.toml lane --corner ss --out build/signoff/lane-variants-ss
	$(PYTHON) -m microburst.variants ss $(call VARIANT_LOG,ss)

lane-variants-tt lane-variants-ff: lane-variants-%: deps all
	-LANE_VARIANTS=$(VARIANTS) OMP_NUM_THREADS=1 signoff sim signoff/microburst.toml lane --corner $* \
	    --out build/signoff/lane-variants-$*
	$(PYTHON) -m microburst.variants $* $(call VARIANT_LOG,$*)

# ------------------------------------------------------------------------------
# Logic layout: the flow bench, and KLayout's DRC of a final GDS with the
# flow's own deck on one core, outside the sign-off run
# ------------------------------------------------------------------------------

FLOW_GDS ?= build/signoff/flow/spec/flow/tt/orfs/results/asap7/rx_logic/base/6_final.gds
FLOW_DRC ?= build/flow/drc
GCD      := build/flow/gcd

flow: deps all
	signoff sim signoff/microburst.toml flow --corner tt --out build/signoff/flow

flow-drc:
	$(PYTHON) -m microburst.flow drc $(FLOW_GDS) $(FLOW_DRC)

# The kit's own gcd design, for the rules that its cells break by themselves
flow-gcd:
	@mkdir -p $(GCD)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(FLOW_HOME)/designs/asap7/gcd/config.mk \
	        WORK_HOME=$(CURDIR)/$(GCD) NUM_CORES=4 finish >$(GCD).log 2>&1 || { tail -20 $(GCD).log; exit 1; }
	$(PYTHON) -m microburst.flow drc $(GCD)/results/asap7/gcd/base/6_final.gds $(GCD)/drc

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: deps all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
