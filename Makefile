# frecon build and checks

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export FLOW_HOME ?= /opt/orfs/flow
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all setup netlists rtl layout rules test reading plots signoff crossings flow clean

all: netlists rtl layout

# Install the Python packages and look for the tools
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in xschem ngspice iverilog magic yosys openroad klayout signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "missing PDK: $(PDK_ROOT)/ihp-sg13g2"; exit 1; }
	@test -f $(FLOW_HOME)/Makefile || { echo "missing flow: $(FLOW_HOME)"; exit 1; }

netlists: $(NETLISTS)

# Netlist one leaf cell
# undo_type memory keeps parallel xschem runs from clashing over their undo files.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o $(CURDIR)/build/xschem --tcl 'set undo_type memory' $<
	@test -s $@

# Draw con_core and write its GDS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/con_core.gds

build/layout/con_core.gds: layout/con_core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/con_core.tcl
	@test -s $@

rtl: build/sim/ctrl.vvp

build/sim/ctrl.vvp: rtl/frecon_ctrl.sv sim/ctrl_cosim.v
	@mkdir -p build/sim
	iverilog -g2012 -o $@ $^

test: setup all
	$(PYTHON) -m pytest -q tests

# Follow the bench's log while signoff runs it, then give signoff's own verdict and status
READING_OUT ?= build/signoff/frecon
READING_LOG := $(READING_OUT)/spec/reading_m3/tt/command.log
reading: setup all
	@mkdir -p build
	@rm -f $(READING_LOG)
	@signoff sim signoff/frecon.toml reading_m3 --corner tt --out $(READING_OUT) > build/reading.log 2>&1 & pid=$$!; \
	  echo "reading: signoff sim reading_m3 at tt, about 12 minutes, following $(READING_LOG)"; \
	  until test -f $(READING_LOG) || ! kill -0 $$pid 2>/dev/null; do sleep 1; done; \
	  test -f $(READING_LOG) && tail -n +1 --pid=$$pid -f $(READING_LOG); \
	  wait $$pid; status=$$?; cat build/reading.log; echo "reading: signoff exited with status $$status"; exit $$status

signoff: all
	signoff run signoff/frecon.toml

# Run the controller through the kit's OpenROAD flow and read its final reports
flow:
	$(PYTHON) benches/flow.py

# Draw the datasheet's plots into doc/ from a sign-off run and its model runs
PLOTS_RUN ?= build/signoff/frecon
PLOTS_MODEL ?= $(PLOTS_RUN)/spec/model
plots:
	$(PYTHON) doc/plots.py $(PLOTS_RUN) $(PLOTS_MODEL)

# Run the shortest bench of each block at the crossings, outside CI
crossings: all
	@mkdir -p build/crossings
	@status=0; for bench in freq startup phase; do \
	  signoff sim benches/crossings.toml $$bench --samples 0 -j 4 > build/crossings/$$bench.log 2>&1 || status=1; \
	  cat build/crossings/$$bench.log; done; exit $$status

clean:
	rm -rf build

# Measure LU.b and the wide-metal spacing on the drawn core
rules: layout
	$(PYTHON) layout/kit_rules.py --need LU.b build/layout/con_core.gds con_core
