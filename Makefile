# reckon-servo build: schematics from the device lists, netlists from xschem, the sequencer
# compiled for ngspice's d_cosim, and the project's own tests.

CELLS      := rs_bias rs_stage1 rs_stage2 rs_servo
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS   := $(CELLS:%=build/netlist/%.spice)
SCHEMATICS := $(CELLS:%=xschem/%.sch)
PYTHON     ?= python3

.PHONY: all netlists schematics seq test signoff clean
.PRECIOUS: xschem/%.sch xschem/%.sym

all: netlists seq

schematics: $(SCHEMATICS)
netlists: $(NETLISTS)
seq: build/rs_seq.vvp

xschem/%.sch xschem/%.sym: cells/%.spice tools/spice2sch.tcl
	tclsh tools/spice2sch.tcl $< xschem

# xschem needs its user folder even with an empty HOME, and its exit status says nothing
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/netlist $*.sch
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "netlist of $* is incomplete"; rm -f $@; exit 1; }

build/rs_seq.vvp: rtl/rs_seq.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

# the committed schematics must be the ones the device lists give
test: all
	@for cell in $(CELLS); do \
	  tclsh tools/spice2sch.tcl cells/$$cell.spice build/schcheck >/dev/null || exit 1; \
	  cmp -s build/schcheck/$$cell.sch xschem/$$cell.sch && cmp -s build/schcheck/$$cell.sym xschem/$$cell.sym \
	    || { echo "xschem/$$cell is stale: run make schematics"; exit 1; }; \
	done
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/reckon_servo.toml

clean:
	rm -rf build

# Layout of rs_stage1, drawn by one Magic script
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout layout-png

layout: build/layout/rs_stage1.mag

build/layout/rs_stage1.mag build/layout/rs_stage1.gds: layout/rs_stage1.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout.log 2>&1 || { tail build/layout.log; exit 1; }
	@test -s build/layout/rs_stage1.gds || { grep -i error build/layout.log; exit 1; }

layout-png: build/layout/rs_stage1.gds
	$(PYTHON_EXE) layout/rs_stage1_png.py doc/img/rs_stage1_layout.png
