# soncorepll build and run targets

CELLS := ref_buffer pfd charge_pump loop_filter ring_vco clock_buffer div23_cell divider_control bias
CORNERS := tt ss ff ss_cold ff_hot
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

NETLISTS := $(CELLS:%=build/xschem/%.spice)
HEADERS := $(CORNERS:%=build/header/%.spice)

.PHONY: all netlists headers test lock signoff plots clean

all: netlists headers

netlists: $(NETLISTS)

headers: $(HEADERS)

# Netlist one leaf cell as a .subckt
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $<
	@test -s $@

build/header/%.spice: benches/header.py
	@mkdir -p $(@D)
	$(PYTHON) benches/header.py $* > $@

# The bench tests close the Verilator-built logic around the model
test: build/logic/libpll_ctrl.so
	$(PYTHON) -m pytest -q tests

# Whole transistor loop at the typical corner
lock: netlists
	signoff sim signoff/soncorepll.toml loop --corner tt

signoff: netlists
	signoff run signoff/soncorepll.toml

clean:
	rm -rf build

# Plots committed in doc/img, made from a loop run and a ring sweep
plots:
	$(PYTHON) doc/plots/lock_transient.py build/loop/tt/settling.txt doc/img/lock_transient_tt.png \
		--title "benches/loop.py --corner tt, settling run: ring and divider fitted, others on transistors"
	$(PYTHON) doc/plots/tuning_curves.py build/ring_vco/tuning_tt.csv doc/img/tuning_tt.png \
		--title "benches/blocks/ring_sweep.py tt: ring_vco schematic, ideal 20 uA ibias"

# Trim table KG from the committed corner files
.PHONY: table
table:
	$(PYTHON) -m soncorepll.gentable $(sort $(wildcard soncorepll/corners/*.json))

# Control logic
LOGIC_RTL := rtl/pll_ctrl.sv rtl/pll_ctrl_count.sv
VERILATOR ?= verilator

.PHONY: logic lint
logic: build/logic/libpll_ctrl.so

# Verilate pll_ctrl into a shared library for soncorepll/logic.py
build/logic/libpll_ctrl.so: $(LOGIC_RTL) rtl/pll_ctrl_table.svh tb/logic_harness.cpp
	@rm -rf build/logic/obj
	@mkdir -p build/logic/obj
	$(VERILATOR) --cc --build -j 2 -Irtl --top-module pll_ctrl -Mdir build/logic/obj -CFLAGS -fPIC $(LOGIC_RTL)
	$(CXX) -shared -fPIC -O2 -std=c++17 -Ibuild/logic/obj -I$$($(VERILATOR) --getenv VERILATOR_ROOT)/include \
		-I$$($(VERILATOR) --getenv VERILATOR_ROOT)/include/vltstd -o $@ tb/logic_harness.cpp \
		-Wl,--whole-archive build/logic/obj/libVpll_ctrl.a build/logic/obj/libverilated.a -Wl,--no-whole-archive \
		-pthread

lint:
	$(VERILATOR) --lint-only -Wall -Irtl --top-module pll_ctrl $(LOGIC_RTL)

# Corner figures of the blocks bench for the model, one file a corner
CORNER_FILES := $(foreach corner,tt ss ff,soncorepll/corners/$(corner).json)

.PHONY: corners
corners: $(CORNER_FILES)

soncorepll/corners/%.json: benches/blocks.py benches/pump_pulses.py benches/simulate.py build/header/%.spice $(NETLISTS) spice/divider.spice spice/soncorepll_core.spice
	@mkdir -p $(@D)
	$(PYTHON) benches/blocks.py --corner $* --write $@
