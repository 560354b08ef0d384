# reckon-servo build: netlists from the xschem schematics, the sequencer compiled for
# ngspice's d_cosim and mapped onto the kit's cells, stage 1's layout and its extraction with
# parallel fingers merged, and the project's own tests.

CELLS     := rs_bias rs_stage1 rs_stage2 rs_servo
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
PYTHON    ?= python3
KIT_VERILOG_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_VERILOG       := $(KIT_VERILOG_DIR)/primitives.v $(KIT_VERILOG_DIR)/sky130_fd_sc_hd.v
KIT_VERILOG_FLAGS := -DFUNCTIONAL -DUNIT_DELAY=\#1
KIT_CELLS         := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CROSSINGS := ss_cold_typrc,ff_hot_low,ss_cold_lowrc,ff_hot_highrc
CROSSING_BENCHES := loop_s1 loop_s2 loop_servo gain bw hp supply latch0
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_CORNER_LIST := tt,ss_cold,ff_hot
MODEL_PARAMS  := $(MODEL_CORNERS:%=build/model/spec/model/%/model_params.txt)

.DELETE_ON_ERROR:
.PRECIOUS: build/extracted/%.spice
.PHONY: all netlists seq cells layout merged merge-compare cpu-tally layout-png plots test signoff crossings iq iq-corners rewake-sweep flow clean seq-tb seq-reset model bursts sweeps

all: netlists seq cells layout merged

netlists: $(NETLISTS)
seq: build/rs_seq.vvp
cells: build/seq/rs_seq_cells.spice build/seq/liberty_power.txt

# xschem needs its user folder even with an empty HOME, and its exit status says nothing
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/netlist $*.sch
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "netlist of $* is incomplete"; rm -f $@; exit 1; }
	@! grep -q '\bnet[0-9]' $@ || { echo "netlist of $* has an unnamed net"; rm -f $@; exit 1; }

# rs_seq with the kit's own Verilog of its clock gate
build/rs_seq.vvp: rtl/rs_seq.sv
	@mkdir -p build
	iverilog -g2012 -Wall $(KIT_VERILOG_FLAGS) -s rs_seq -o $@ $< $(KIT_VERILOG)

# rs_seq mapped by Yosys alone, for the power-down bench: benches share no results, so it
# never reads the flow's netlist
build/seq/rs_seq_cells.v: rtl/rs_seq.sv flow/synth.tcl
	@mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -c flow/synth.tcl

build/seq/rs_seq_cells.spice: build/seq/rs_seq_cells.v flow/seq_cells.py
	$(PYTHON) flow/seq_cells.py spice $< --kit-spice $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice \
	  --liberty $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib --out $@

# Liberty's leakage and clock-pin energy of those cells, fast and hot, with the bench's clock
# (1 ns edges, so 0.6 ns from 20 to 80 %)
LIBERTY_POWER := --liberty $(KIT_CELLS)/lib/sky130_fd_sc_hd__ff_100C_1v95.lib --frequency 16e6 --transition 0.6

build/seq/liberty_power.txt: build/seq/rs_seq_cells.v flow/seq_cells.py
	$(PYTHON) flow/seq_cells.py power $< $(LIBERTY_POWER) > $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/reckon_servo.toml
	signoff run signoff/rs_stage1.toml

# each block's shortest benches at the crossings of the specification's ranges, outside CI
crossings: all
	@mkdir -p build
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 4 \
	  --out build/crossings | tee build/crossings.log

# The I/Q pair's sign-off alone (CI runs it with the others), and its matching and transient
# benches at the two corners that its rows leave out; doc/records.md keeps what they print
iq: all
	signoff run signoff/reckon_servo_iq.toml

iq-corners: all
	@mkdir -p build
	signoff sim signoff/reckon_servo_iq.toml iq_match iq_wake iq_pd --corner ss_cold,ff_hot -j 2 \
	  --out build/iq_corners | tee build/iq_corners.log

# The wake after other times in power-down than the rewake rows' (one clock, 0.5 us and 2 us),
# at every corner, outside CI. signoff sim finds no value for those rows in this run and exits
# with 1, so the figures are checked here; doc/records.md keeps what it prints.
REWAKE_SWEEP := 200ns 0.2e-6 1us 1e-6 5us 5e-6

rewake-sweep: all
	@mkdir -p build
	-REWAKE_SLEEPS="$(REWAKE_SWEEP)" signoff sim signoff/reckon_servo.toml rewake -j 5 \
	  --out build/rewake_sweep > build/rewake_sweep.log
	cat build/rewake_sweep.log
	@test $$(grep -c 't_wake_5us_us=' build/rewake_sweep.log) -eq 5 || { echo "rewake-sweep: a corner gave no figures"; exit 1; }

clean:
	rm -rf build

# The CPU that each part of .ci/run takes, measured outside CI on the machine that runs it:
# the build from clean, each bench of each models configuration at the corners and samples of
# its rows (signoff sim, one core a bench, four benches at a time), the analog configuration
# whole, and the tests. Each line of build/tally/tally.txt gives user and system seconds and,
# for a bench, its number of runs (time notes a bench whose rows missed, which signoff sim
# reports by its exit status); the README's tally adds them up. A planted fault reruns its
# row's bench at that row's corners, so the README counts it from its bench's line.
TALLY := build/tally
TALLY_CONFIGS := signoff/reckon_servo.toml signoff/reckon_servo_iq.toml

cpu-tally:
	rm -rf $(TALLY) && mkdir -p $(TALLY)
	/usr/bin/time -f "build - %U %S" -o $(TALLY)/build.cpu $(MAKE) -B all > $(TALLY)/build.log 2>&1
	for config in $(TALLY_CONFIGS); do \
	  for bench in $$(sed -n '/^\[\[bench\]\]/{n;s/^name = "\(.*\)"/\1/p}' $$config); do \
	    echo $$config $$bench; \
	  done; \
	done | xargs -P 4 -L 1 sh -c 'name=$$(basename $$0 .toml); \
	  /usr/bin/time -f "$$name $$1 %U %S" -o $(TALLY)/$$name.$$1.cpu \
	    signoff sim $$0 $$1 -j 1 --out $(TALLY)/$$name/$$1 > $(TALLY)/$$name.$$1.log 2>&1; \
	  echo "runs $$(ls -d $(TALLY)/$$name/$$1/spec/$$1/*/ | wc -l)" >> $(TALLY)/$$name.$$1.cpu'
	/usr/bin/time -f "rs_stage1 whole %U %S" -o $(TALLY)/rs_stage1.cpu \
	  signoff run signoff/rs_stage1.toml > $(TALLY)/rs_stage1.log 2>&1
	/usr/bin/time -f "tests - %U %S" -o $(TALLY)/tests.cpu $(MAKE) test > $(TALLY)/tests.log 2>&1
	for file in $(TALLY)/*.cpu; do paste -s -d ' ' $$file; done | tee $(TALLY)/tally.txt

# rs_stage1, drawn by one Magic script

layout: build/layout/rs_stage1.mag

build/layout/rs_stage1.mag build/layout/rs_stage1.gds: layout/rs_stage1.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout.log 2>&1 || { tail build/layout.log; exit 1; }
	@test -s build/layout/rs_stage1.gds || { grep -i error build/layout.log; exit 1; }

# Every bench simulates a drawn leaf from this netlist (the configurations' extracted key):
# signoff's own extraction, matched against the schematic, with each group of parallel
# fingers as one device. The leaf's configuration names the merged file through its merged
# variable, which the extraction itself must not require.
merged: build/merged/rs_stage1.spice

build/extracted/%.spice: build/layout/%.mag build/netlist/%.spice
	signoff extract -D merged= --out build/extract/$* signoff/$*.toml $* > build/extract_$*.log 2>&1 \
	  || { tail build/extract_$*.log; exit 1; }
	@test -s $@ || { echo "no extraction of $*"; exit 1; }

build/merged/%.spice: build/extracted/%.spice layout/merge_fingers.tcl
	@mkdir -p build/merged
	tclsh layout/merge_fingers.tcl $< $@

# The record of stage 1 merged against Magic's extraction as it is, outside CI: operating
# points at three corners, loops, bandwidth and noise at the two crossings, the offset's
# 30 samples at tt. doc/records.md keeps what the two runs print.
COMPARE_BENCHES := op_points loop_s1 loop_s2 bw noise

merge-compare: all
	@mkdir -p build
	for netlist in merged unmerged; do \
	  define=; [ $$netlist = merged ] || define="-D merged="; \
	  signoff sim $$define compare/merge.toml op_points --corner tt -j 2 \
	    --out build/compare/$$netlist/tt || exit 1; \
	  signoff sim $$define compare/merge.toml $(COMPARE_BENCHES) --corner ss_cold_lowrc,ff_hot_highrc \
	    -j 2 --out build/compare/$$netlist/crossings || exit 1; \
	  signoff sim $$define compare/merge.toml offset --corner tt -j 2 \
	    --out build/compare/$$netlist/offset || exit 1; \
	done > build/merge_compare.log 2>&1; status=$$?; cat build/merge_compare.log; exit $$status

layout-png: build/layout/rs_stage1.gds
	$(PYTHON_EXE) layout/rs_stage1_png.py doc/img/rs_stage1_layout.png

# the datasheet's curves, from the last whole sign-off run in build/signoff, and the layout
plots: layout-png
	$(PYTHON) doc/plots.py build/signoff/reckon_servo

# rs_seq's own benches in Icarus, run by signoff's seq_tb and seq_reset; the tests point
# SEQ_RTL and SEQ_MODEL at altered copies and OUT at their own folders

SEQ_RTL   := rtl/rs_seq.sv
SEQ_MODEL := model/rs_model.sv
OUT       := build/tb

seq-tb:
	@mkdir -p $(OUT)
	iverilog -g2012 -Wall $(KIT_VERILOG_FLAGS) -s rs_seq_tb -o $(OUT)/rs_seq_tb.vvp \
	  tb/rs_seq_tb.sv $(SEQ_RTL) $(SEQ_MODEL) $(KIT_VERILOG)
	vvp -n $(OUT)/rs_seq_tb.vvp

seq-reset:
	@mkdir -p $(OUT)
	iverilog -g2012 -Wall $(KIT_VERILOG_FLAGS) -s rs_seq_reset -o $(OUT)/rs_seq_reset.vvp \
	  tb/rs_seq_reset.sv $(SEQ_RTL) $(KIT_VERILOG)
	vvp -n $(OUT)/rs_seq_reset.vvp

# rs_seq routed by the stock OpenROAD flow, outside CI's build (the flow bench runs it again),
# with the Liberty's figures for the routed cells
flow:
	@mkdir -p build
	tclsh flow/flow.tcl build/flow
	$(PYTHON) flow/seq_cells.py power build/flow/results/sky130hd/rs_seq/base/6_final.v \
	  $(LIBERTY_POWER) > build/flow/liberty_power.txt
	@grep -v '^#' build/flow/liberty_power.txt

# The model's long records, outside CI: the model bench's block runs alone give the
# parameters at three corners, then rs_seq drives the model through the bursts and sweeps.
# signoff reports the model_wake row as not measured in that run, and exits with 1.

model: $(MODEL_PARAMS)

$(MODEL_PARAMS) &: $(NETLISTS) build/merged/rs_stage1.spice model/blocks.spice model/model_bench.tcl \
  model/deck.tcl model/measure.tcl
	@mkdir -p build
	@rm -f $(MODEL_PARAMS)
	-MODEL_BLOCKS_ONLY=1 signoff sim signoff/reckon_servo.toml model --corner $(MODEL_CORNER_LIST) \
	  -j 2 --out build/model > build/model.log
	cat build/model.log
	@for file in $(MODEL_PARAMS); do test -s $$file || { echo "no $$file"; exit 1; }; done

build/rs_model_records.vvp: model/rs_model_records.sv model/rs_model.sv rtl/rs_seq.sv
	@mkdir -p build
	iverilog -g2012 -Wall $(KIT_VERILOG_FLAGS) -s rs_model_records -o $@ $^ $(KIT_VERILOG)

bursts: build/rs_model_records.vvp $(MODEL_PARAMS)
	for corner in $(MODEL_CORNERS); do \
	  vvp -n $< +bursts +model_params=build/model/spec/model/$$corner/model_params.txt \
	    +wave=build/model/bursts_$$corner.dat || exit 1; \
	done
	$(PYTHON) model/records.py $(MODEL_CORNERS:%=build/model/bursts_%.dat) --steady 200e-6 \
	  --plot doc/img/model_bursts.png > build/model/bursts.md
	cat build/model/bursts.md

sweeps: build/rs_model_records.vvp $(MODEL_PARAMS)
	for corner in $(MODEL_CORNERS); do \
	  vvp -n $< +sweeps +model_params=build/model/spec/model/$$corner/model_params.txt \
	    +wave=build/model/sweeps_$$corner.dat || exit 1; \
	done
	$(PYTHON) model/records.py $(MODEL_CORNERS:%=build/model/sweeps_%.dat) --tone 200e3 \
	  --tone-amplitude 5e-3 --span 25e-6 --plot doc/img/model_sweeps.png > build/model/sweeps.md
	cat build/model/sweeps.md
