RTL      := $(wildcard rtl/*.sv)
INCLUDES := $(wildcard rtl/*.svh)
BUILD    := build
VLNGGEN  ?= /usr/local/share/ngspice/scripts/vlnggen

# band 5, fine 100, N 12, pull-in state, then the integral's four-lsb swing plus
# one lsb each way, because s(n-4) takes back one of the two lsbs of 2 s(n) in
# the eight-cycle sign pattern
COSIM_DEMO_EXPECTED := cosim demo: band 5 fine 100 n_div 12 state 6 fine 97 to 103

.PHONY: all rtl-lint rtl-synth rtl-test cosim cosim-demo loop-behavioural loop-tt test clean layout

all: rtl-lint cosim model layout

# controller
rtl-lint:
	verilator --lint-only -Wall -Irtl $(RTL) --top-module dufsarclock_ctrl
	verilator --lint-only -Wall -Irtl $(RTL) cosim/dufsarclock_cosim.v --top-module dufsarclock_cosim

rtl-synth:
	mkdir -p $(BUILD)/rtl
	TMPDIR=/tmp yosys -q -l $(BUILD)/rtl/synth.log -p "read_slang $(RTL); synth -top dufsarclock_ctrl; stat"

rtl-test: $(BUILD)/rtl/testbench.vvp
	vvp -n $< | tee $(BUILD)/rtl/testbench.log
	tail -n 1 $(BUILD)/rtl/testbench.log | grep -q ' 0 failed$$'

$(BUILD)/rtl/testbench.vvp: $(RTL) $(INCLUDES) $(wildcard tests/rtl/*.sv)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Irtl -o $@ $(RTL) $(wildcard tests/rtl/*.sv)

# co-simulation library for d_cosim, built by ngspice's own verilator script
cosim: $(BUILD)/cosim/dufsarclock_cosim.so

$(BUILD)/cosim/dufsarclock_cosim.so: $(RTL) $(INCLUDES) cosim/dufsarclock_cosim.v
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice -- $(VLNGGEN) --top-module dufsarclock_cosim \
	  -I$(CURDIR)/rtl $(abspath $(RTL)) $(CURDIR)/cosim/dufsarclock_cosim.v > vlnggen.log 2>&1
	sed -n 2,3p $(BUILD)/cosim/dufsarclock_cosim_obj_dir/inputs.h | tr -d '\n' \
	  | grep -qx 'VL_DATA(,loop_in,19,0)VL_DATA(,bus_in,20,0)'
	sed -n 2,3p $(BUILD)/cosim/dufsarclock_cosim_obj_dir/outputs.h | tr -d '\n' \
	  | grep -qx 'VL_DATA(,loop_out,21,0)VL_DATA(,status_out,17,0)'
	test -f $@

cosim-demo: cosim
	cd $(BUILD)/cosim && ngspice -b ../../tests/rtl/cosim_demo.cir > cosim_demo.log 2>&1
	grep 'cosim demo:' $(BUILD)/cosim/cosim_demo.log
	grep -qx '$(COSIM_DEMO_EXPECTED)' $(BUILD)/cosim/cosim_demo.log

# cocotb bench of the controller closed around the loop model, about a minute
.PHONY: logic
logic:
	python3 benches/logic.py --out $(BUILD)/logic

# loop model's controller: the RTL itself, as a shared library for model/controller.py
VERILATOR_ROOT_DIR = $(shell verilator --getenv VERILATOR_ROOT)

.PHONY: model
model: $(BUILD)/model/controller.so

$(BUILD)/model/controller.so: $(RTL) $(INCLUDES) model/controller.cpp
	rm -rf $(BUILD)/model/obj
	mkdir -p $(BUILD)/model
	verilator --cc -O3 --x-assign fast --x-initial fast --noassert -I$(dir $(firstword $(RTL))) --top-module dufsarclock_ctrl \
	  --Mdir $(BUILD)/model/obj -CFLAGS "-fPIC -O2" --build -j 1 $(RTL) > $(BUILD)/model/verilator.log 2>&1
	g++ -shared -fPIC -O2 -std=c++17 -I$(BUILD)/model/obj -I$(VERILATOR_ROOT_DIR)/include \
	  -I$(VERILATOR_ROOT_DIR)/include/vltstd model/controller.cpp $(BUILD)/model/obj/libVdufsarclock_ctrl.a \
	  $(BUILD)/model/obj/libverilated.a -pthread -latomic -o $@

clean:
	rm -rf $(BUILD)

# drawn dco: gds, magic's capacitance extraction and the netlist that sign-off simulates
layout: $(BUILD)/layout/dco_extracted.spice

$(BUILD)/layout/dco_extracted.spice: layout/dco.tcl layout/merge.py
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dco.tcl \
	  < /dev/null > $(BUILD)/layout/magic.log 2>&1
	test -s $(BUILD)/layout/dco.gds
	python3 layout/merge.py $(BUILD)/layout/dco_magic.spice $@

# closed loop, outside the sign-off tool
loop-behavioural: cosim layout
	python3 benches/loop.py --behavioural all

# least wait from power-up to enable, at every corner and temperature end, about
# 13 CPU minutes; it judges no row and CI does not run it
.PHONY: startup
startup: layout
	python3 benches/startup.py --workers 7

# whole transistor loop at tt, longer than CI allows a corner
loop-tt: cosim layout
	python3 benches/loop.py --corner tt --plot $(BUILD)/loop/tt-transistors/lock_transient.png

# the project's own tests: measurement code, bench figures and the controller smoke test
test: rtl-test
	python3 -m pytest -q tests
