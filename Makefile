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
# The bench script runs here, not signoff sim, because signoff sim exits non-zero while the spur row has no value.
lock: netlists build/header/tt.spice build/logic/libpll_ctrl.so
	$(PYTHON) benches/loop.py --corner tt --require-lock

signoff: netlists
	signoff run signoff/soncorepll.toml

clean:
	rm -rf build

# Plots committed in doc/img
plots: doc/img/lock_transient_tt.png doc/img/tuning_tt.png

doc/img/lock_transient_tt.png: build/loop/tt/settling.txt doc/plots/lock_transient.py
	$(PYTHON) doc/plots/lock_transient.py $< $@ \
		--title "python3 benches/loop.py --corner tt, settling run: ring, clock buffer and divider fitted"

doc/img/tuning_tt.png: build/blocks/tt/corner.json doc/plots/tuning_curves.py
	$(PYTHON) doc/plots/tuning_curves.py $< $@

# Bench runs at tt that the plots read
BENCH_INPUTS := benches/simulate.py benches/pump_pulses.py build/header/tt.spice $(NETLISTS) spice/divider.spice \
	spice/soncorepll_core.spice build/logic/libpll_ctrl.so

build/loop/tt/settling.txt: benches/loop.py $(BENCH_INPUTS)
	$(PYTHON) benches/loop.py --corner tt

build/blocks/tt/corner.json: benches/blocks.py $(BENCH_INPUTS)
	$(PYTHON) benches/blocks.py --corner tt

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

# Each file holds the digest of these inputs and of the kit model files that its corner loads
CORNER_INPUTS := benches/blocks.py benches/simulate.py benches/pump_pulses.py benches/header.py soncorepll/measure.py \
	benches/blocks/.spiceinit signoff/soncorepll.limits.toml soncorepll/provenance.py $(NETLISTS) spice/divider.spice \
	spice/soncorepll_core.spice $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

soncorepll/corners/%.json: $(CORNER_INPUTS) build/header/%.spice
	@mkdir -p $(@D)
	$(PYTHON) benches/blocks.py --corner $* --write $@
