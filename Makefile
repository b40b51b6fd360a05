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

test:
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
	$(PYTHON) doc/plots/lock_transient.py build/loop/tt/loop.txt doc/img/lock_transient_tt.png \
		--title "benches/loop.py --corner tt: every leaf cell on transistors (schematic), N = 20"
	$(PYTHON) doc/plots/tuning_curves.py build/ring_vco/tuning_tt.csv doc/img/tuning_tt.png \
		--title "benches/blocks/ring_sweep.py tt: ring_vco schematic, ideal 20 uA ibias"
