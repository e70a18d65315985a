# frecon build and checks

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists rtl test reading signoff clean

all: netlists rtl

netlists: $(NETLISTS)

# Netlist one leaf cell
# undo_type memory keeps parallel xschem runs from clashing over their undo files.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o $(CURDIR)/build/xschem --tcl 'set undo_type memory' $<
	@test -s $@

rtl: build/sim/ctrl.vvp

build/sim/ctrl.vvp: rtl/frecon_ctrl.sv sim/ctrl_cosim.v
	@mkdir -p build/sim
	iverilog -g2012 -o $@ $^

test: all
	$(PYTHON) -m pytest -q tests

reading: all
	signoff sim signoff/frecon.toml reading_m3 --corner tt

signoff: all
	signoff run signoff/frecon.toml

clean:
	rm -rf build
