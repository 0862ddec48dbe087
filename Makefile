# lerbridgeadc build, tests and sign-off

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/lerbridgeadc.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

RTL     := rtl/bdc_ctrl.sv
COSIM   := build/rtl/bdc_ctrl_cosim.vvp build/rtl/bdc_ctrl_trim.vvp
GATES   := build/synth/bdc_ctrl.v build/synth/bdc_ctrl.spice

.PHONY: all build test check convert clean

all: build

build: $(COSIM) $(GATES) layout

build/rtl/bdc_ctrl_cosim.vvp: $(RTL) benches/bdc_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

build/rtl/bdc_ctrl_trim.vvp: $(RTL) benches/bdc_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -DHOST_TRIM -o $@ $^

build/synth/bdc_ctrl.v build/synth/bdc_ctrl.json: $(RTL) scripts/synth.tcl
	@mkdir -p $(@D)
	LIBERTY=$(LIBERTY) yosys -q -l build/synth/yosys.log -c scripts/synth.tcl

build/synth/bdc_ctrl.spice: build/synth/bdc_ctrl.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py build/synth/bdc_ctrl.json $(CELLS) $@

build/tests/bdc_ctrl_tb.vvp: $(RTL) tests/bdc_ctrl_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

test: build build/tests/bdc_ctrl_tb.vvp logic
	vvp -n build/tests/bdc_ctrl_tb.vvp
	$(PYTHON) -m pytest -q tests

# The controller driving the real-number model. It fails on any failed check and on any output
# left unknown after reset.
.PHONY: logic
logic:
	$(PYTHON) tests/logic/logic_bench.py --check build/model/logic

check: test
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "Open items, from signoff/pending:"; cat signoff/pending; exit $$status

convert: build
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

# The real-number model's SNR at tt, with its parameters from that corner's block simulations.
.PHONY: model
model: layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt

clean:
	rm -rf build

# Each block's shortest bench at the crossings of the specification's ranges, outside CI. It
# takes about 45 minutes on two cores and rewrites doc/crossings.md.
.PHONY: crossings
crossings:
	SIGNOFF=$(SIGNOFF) $(PYTHON) scripts/crossings.py

# The V_DAC generator's layout, drawn by Magic from the kit's device generators, and the
# schematic that its LVS runs against: the same deck without the estimated wire loads.
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_DIR := build/layout

.PHONY: layout
layout: $(LAYOUT_DIR)/bdc_vdacgen.gds $(LAYOUT_DIR)/bdc_vdacgen.spice

$(LAYOUT_DIR)/bdc_vdacgen.gds: layout/bdc_vdacgen.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $@ $(@D)/*.mag
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/bdc_vdacgen.tcl \
		< /dev/null > magic.log 2>&1
	@test -s $@ || { tail -20 $(@D)/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

$(LAYOUT_DIR)/bdc_vdacgen.spice: spice/bdc_vdacgen.spice
	@mkdir -p $(@D)
	grep -v '^c' $< > $@

# A mismatched sample calibrated at MSEL 31 and converted balanced at MSEL 12, and the reverse,
# outside CI. The residual is recorded in doc/offset_across_range.md.
.PHONY: offset-range
offset-range: build
	$(SIGNOFF) sim tests/offset_range/offset_range.toml offset_range --corner tt --samples 2 \
		| tee build/offset_range.log

# The controller's place and route on the stock ORFS flow, into build/flow. The flow bench runs
# it afresh, so CI does not build it here.
.PHONY: flow
flow:
	bash flow/run.sh build/flow

# Plots and tables of doc/datasheet.md from a finished sign-off run. The plots go into doc/, the
# results, MSEL, noise and area tables to the terminal. DATASHEET_LABEL names what made the run,
# for example DATASHEET_LABEL="CI's run".
DATASHEET_RUN ?= build/signoff/lerbridgeadc
DATASHEET_LABEL ?= signoff run
.PHONY: datasheet
datasheet:
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUN) --label "$(DATASHEET_LABEL)"
