PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/corners.toml signoff/%.limits.toml,$(CONFIGS))

.PHONY: all test layout extracted signoff loop acquire clean ctrl_tb

all: build/hatch_ctrl.vvp build/hatch_ctrl_cin470.vvp

build/hatch_ctrl.vvp: rtl/hatch_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

test: all
	$(PYTHON) -m pytest -q tests

# drawn power stage: GDS for the sign-off and the committed picture doc/hatch_pwr.png
layout: build/gds/hatch_pwr.gds

build/gds/hatch_pwr.gds: layout/hatch_pwr.py cells/hatch_pwr.sp
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/hatch_pwr.py

# Magic's extraction of the drawn stage, with its fingers merged under the schematic's device
# names, so the whole-circuit benches simulate one device for each schematic device and can probe it
extracted: build/extracted/hatch_pwr_named.spice

build/extracted/hatch_pwr_named.spice: build/gds/hatch_pwr.gds cells/hatch_pwr.sp hatch/annotate.py
	signoff extract signoff/hatch_pwr.toml hatch_pwr
	$(PYTHON) -m hatch.annotate build/extracted/hatch_pwr.spice cells/hatch_pwr.sp $@

signoff: all layout extracted
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# closed loop at 10 uW, typical corner, from power-down release with Cin at the pair; the deck
# runs the controller built for its 470 pF
loop: all layout extracted build/hatch_ctrl_cin470.vvp
	signoff sim signoff/hatch.toml loop --corner typical

build/hatch_ctrl_cin470.vvp: rtl/hatch_ctrl.sv
	mkdir -p build
	iverilog -g2012 -Phatch_ctrl.SPACING=2 -Phatch_ctrl.SETTLE=2 -o $@ $<

# wake from Voc with acquisition at 10 uW, typical corner, about 180 clock periods; outside CI,
# through the loop bench's figure
acquire: all layout extracted
	signoff sim signoff/hatch.toml loop --corner typical -D loop_deck=acquire --out build/acquire

clean:
	rm -rf build

# controller reset test in Icarus, and its self-checking bench around the averaged converter
# (signoff bench ctrl_tb)
ctrl_tb: build/reset_tb.vvp build/loop_tb.vvp
	vvp -n build/reset_tb.vvp
	vvp -n build/loop_tb.vvp

build/reset_tb.vvp: rtl/hatch_ctrl.sv tests/ctrl/reset_tb.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

build/loop_tb.vvp: rtl/hatch_ctrl.sv tests/ctrl/loop_tb.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^
