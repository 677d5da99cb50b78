PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/corners.toml signoff/%.limits.toml,$(CONFIGS))

.PHONY: all test signoff loop clean ctrl_tb

all: build/hatch_ctrl.vvp

build/hatch_ctrl.vvp: rtl/hatch_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# closed loop at 10 uW, typical corner, from power-down release
loop: all
	signoff sim signoff/hatch.toml loop --corner typical

clean:
	rm -rf build

# controller reset test in Icarus, and the attacks of the behavioural loop after settling
# (signoff bench ctrl_tb)
ctrl_tb: build/reset_tb.vvp build/loop_tb.vvp
	vvp -n build/reset_tb.vvp
	vvp -n build/loop_tb.vvp | grep '^attacks = '

build/reset_tb.vvp: rtl/hatch_ctrl.sv tests/ctrl/reset_tb.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

build/loop_tb.vvp: rtl/hatch_ctrl.sv tests/ctrl/loop_tb.sv
	mkdir -p build
	iverilog -g2012 -Ploop_tb.SETTLE_PCT=60 -o $@ $^
