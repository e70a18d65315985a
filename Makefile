# frecon build and checks

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export FLOW_HOME ?= /opt/orfs/flow
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all setup netlists rtl layout rules test reading plots signoff crossings flow clean yield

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
layout: build/layout/con_core.gds build/layout/tspc_clkin.gds build/layout/tspc_div4.gds build/layout/hdr.gds \
  build/layout/frecon_grid.gds build/layout/psw.gds build/layout/frecon_analog.gds

build/layout/con_core.gds: layout/con_core.tcl layout/paint.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/con_core.tcl
	@test -s $@

# Draw the mesh supply header
build/layout/hdr.gds: layout/hdr.tcl layout/paint.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/hdr.tcl
	@test -s $@

# Draw the supply grid with the header and the decoupling
build/layout/frecon_grid.gds: layout/grid.tcl layout/paint.tcl build/layout/hdr.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/grid.tcl
	@test -s $@

# Draw the prescaler and its clock-input copy, both from one script
build/layout/tspc_clkin.gds build/layout/tspc_div4.gds &: layout/tspc.tcl layout/paint.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tspc.tcl
	@test -s build/layout/tspc_clkin.gds && test -s build/layout/tspc_div4.gds

build/layout/frecon_analog.gds: layout/frecon_analog.tcl layout/paint.tcl build/layout/con_core.gds build/layout/tspc_div4.gds build/layout/psw.gds \
  build/layout/frecon_grid.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/frecon_analog.tcl
	@test -s $@

# Draw the prescaler's supply switch
build/layout/psw.gds: layout/psw.tcl layout/paint.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/psw.tcl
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

# Run the phase bench at one corner over many fixed mismatch seeds and give the spread
# of each mode, outside CI. Every sample starts from enable (deck phase_enable), where
# sign-off starts all but the first sample of a corner wound. signoff sim exits non-zero
# when any sample misses its row, which this run expects, so the verdict is that of
# meas/yield.py, which fails on a missing or unparsed sample.
YIELD_CORNER ?= ss_cold
YIELD_SAMPLES ?= 300
YIELD_JOBS ?= 4
YIELD_OUT ?= build/signoff/yield
yield: all
	@mkdir -p build
	@echo "yield: signoff sim phase from enable at $(YIELD_CORNER), $(YIELD_SAMPLES) samples, $(YIELD_JOBS) jobs, into $(YIELD_OUT)"
	@signoff sim signoff/frecon.toml phase -D phase_deck=phase_enable --corner $(YIELD_CORNER) --samples $(YIELD_SAMPLES) \
	  -j $(YIELD_JOBS) --out $(YIELD_OUT) > build/yield.log 2>&1; status=$$?; cat build/yield.log; \
	  echo "yield: signoff sim exited with status $$status"
	$(PYTHON) meas/yield.py $(YIELD_OUT) --corner $(YIELD_CORNER) --samples $(YIELD_SAMPLES)

clean:
	rm -rf build

# Measure LU.b and the wide-metal spacing on the drawn core and on the whole part
rules: layout
	$(PYTHON) layout/kit_rules.py --need LU.b build/layout/con_core.gds con_core
	$(PYTHON) layout/kit_rules.py --need LU.b build/layout/frecon_analog.gds frecon_analog
