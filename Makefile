PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/netlist/%.spice)

.PHONY: all netlists check clean

all: netlists

# XSCHEM LEAVES
# xschem exits 1 without a netlist when HOME has no .xschem folder, so one is made first
netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)
