# wander-volt build and checks

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/spice/%.spice)

.PHONY: all netlists rtl clean

all: netlists rtl

netlists: $(NETLISTS)

rtl: build/rtl/search_top.vvp

build/rtl/search_top.vvp: rtl/build_vvp.sh $(wildcard rtl/*.sv) bench/tester.sv bench/search_top.sv
	sh rtl/build_vvp.sh build/rtl

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/spice $<
	@test -s $@

clean:
	rm -rf build
