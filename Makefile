PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/netlist/%.spice)

.PHONY: all views netlists layout check clean

all: views
	signoff sim signoff/clista.toml conv --corner tt

views: netlists cosim layout

# XSCHEM LEAVES
# xschem exits 1 without a netlist when HOME has no .xschem folder, so one is made first
netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# LAYOUT OF INT1
# LVS compares the drawing with int1 and its leaves less their cparasitic wire loads,
# which are estimates for schematic runs and which the drawn wiring replaces.
INT1_LEAVES := $(addprefix $(BUILD)/netlist/,ota1.spice chopper.spice bootsw.spice hvnand2.spice hvinv.spice)

layout: $(BUILD)/gds/int1.gds $(BUILD)/lvs/int1.spice $(BUILD)/lean/int1.spice

$(BUILD)/gds/int1.gds: layout/int1.py spice/int1.spice $(INT1_LEAVES)
	$${PYTHON_EXE:-python3} layout/int1.py

$(BUILD)/lvs/int1.spice: spice/int1.spice $(INT1_LEAVES)
	@mkdir -p $(@D)
	cat $^ | grep -iv ' cparasitic ' > $@

# Magic's own extraction, capacitance only, and the lean netlist that the benches
# simulate: MOS fingers merged, dummy units dropped, small couplings lumped to ground
$(BUILD)/magic/int1.spice: $(BUILD)/gds/int1.gds $(BUILD)/lvs/int1.spice
	signoff extract signoff/int1.toml int1 -D lean= --out $(BUILD)/magic/log --to $(@D)

$(BUILD)/lean/int1.spice: layout/lean.py $(BUILD)/magic/int1.spice
	@mkdir -p $(@D)
	$(PYTHON) layout/lean.py $(BUILD)/magic/int1.spice $@

# CONTROLLER
# vlnggen exits 0 when Verilator fails and names its library after the last
# argument ending in .v, so the library is renamed and its absence is an error.
CTRL_RTL := rtl/clista_ctrl.sv
CTRL_COSIM := $(BUILD)/cosim/clista_ctrl.so
SIGNOFF_DIR ?= $(BUILD)/logic

.PHONY: cosim logic-quick logic-reset

cosim: $(CTRL_COSIM)

$(CTRL_COSIM): benches/clista_ctrl_cosim.sv $(CTRL_RTL)
	rm -rf $(@D)/work $@
	mkdir -p $(@D)/work
	cd $(@D)/work && ngspice vlnggen -- --top-module clista_ctrl_cosim $(abspath $^) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $(@D)/work/.so || { cat $(@D)/work/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv $(@D)/work/.so $@

logic-quick:
	@mkdir -p $(SIGNOFF_DIR)
	iverilog -g2012 -o $(SIGNOFF_DIR)/ctrl_tb.vvp -s ctrl_tb tests/logic/ctrl_tb.sv $(CTRL_RTL)
	vvp -n $(SIGNOFF_DIR)/ctrl_tb.vvp

logic-reset:
	@mkdir -p $(SIGNOFF_DIR)
	iverilog -g2012 -o $(SIGNOFF_DIR)/ctrl_reset_tb.vvp -s ctrl_reset_tb tests/logic/ctrl_reset_tb.sv $(CTRL_RTL)
	vvp -n $(SIGNOFF_DIR)/ctrl_reset_tb.vvp

# LONG CONVERTER RUNS
# Outside CI; each result is recorded in doc/runs.md, failures too.
LONG := benches/long.toml
CORNER ?= tt
MAXSTEP ?= 20n
RTOL ?= 1e-3
CTOL ?= 1e-14

.PHONY: conv conv-edge tm tm-drawn conv-drawn cmfb-start startup conv-timing timing step-check

conv: views
	signoff sim signoff/clista.toml conv --corner $(CORNER)

tm: views
	signoff sim signoff/clista.toml tm --corner $(CORNER)

# tm and conv on the extracted int1
tm-drawn: views
	signoff sim $(LONG) tm --corner $(CORNER) --out $(BUILD)/drawn/tm/$(CORNER)

conv-drawn: views
	signoff sim $(LONG) conv --corner $(CORNER) --out $(BUILD)/drawn/conv/$(CORNER)

conv-edge: views
	signoff sim $(LONG) conv_edge --corner $(CORNER)

cmfb-start: views
	signoff sim $(LONG) conv_cmfb --corner tt

# power-up from 0 V: the settling of both OTA output common modes and the release
startup: netlists cosim
	signoff sim $(LONG) startup --corner $(CORNER) --out $(BUILD)/startup/$(CORNER)

# 20 cycles of the whole converter from power-up, at the settings of conv and tm and
# at reltol 1e-4
conv-timing: views
	signoff sim $(LONG) conv_timing --corner $(CORNER) --out $(BUILD)/timing/$(CORNER)/conv
	signoff sim $(LONG) conv_timing_tight --corner $(CORNER) --out $(BUILD)/timing/$(CORNER)/tight

timing: views
	signoff sim $(LONG) conv_step --corner $(CORNER) --at maxstep=$(MAXSTEP) --at rtol=$(RTOL) --at ctol=$(CTOL)

# The check runs the 32 cycles twice, at the 2 ns reference and at the step under test.
step-check: views
	signoff sim $(LONG) conv_step --corner $(CORNER) --at maxstep=2n --at rtol=1e-4 --out $(BUILD)/step/reference
	signoff sim $(LONG) conv_step --corner $(CORNER) --at maxstep=$(MAXSTEP) --at rtol=$(RTOL) --at ctol=$(CTOL) --out $(BUILD)/step/test
	$(PYTHON) -m clista.stepcheck $(BUILD)/step/reference/spec/conv_step/*/run.log $(BUILD)/step/test/spec/conv_step/*/run.log

# CROSSED CORNERS
# Every block bench at the crossings of the supply and temperature ranges, outside CI.
# Two runs at a time, and each result is recorded in doc/runs.md.
CROSSED := benches/crossed.toml
CROSSINGS := ss_hot,ff_cold,ff_hot_low,ss_cold_high,ss_bcs,ff_wcs
BLOCK_BENCHES := ota1_loop ota2_loop bias_start lvl quant_strobe bootsw int1_step int1_gain

.PHONY: crossed

crossed: netlists
	signoff sim $(CROSSED) $(BLOCK_BENCHES) --corner $(CROSSINGS) -j 2 --out $(BUILD)/crossed

# CHECK
# The two configurations run side by side, so that int1's benches fill the cores that
# the long converter runs leave idle. Either one failing fails the check.
check: views
	$(PYTHON) -m pytest -q tests
	signoff run signoff/int1.toml > $(BUILD)/int1.signoff.log 2>&1 & drawn=$$!; \
	signoff run signoff/clista.toml; status=$$?; \
	wait $$drawn || status=1; \
	cat $(BUILD)/int1.signoff.log; \
	exit $$status

clean:
	rm -rf $(BUILD)
