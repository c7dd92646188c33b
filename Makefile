# ----------------------------------------------------------------------------
# Makefile  URBAL build, tests and sign-off
# ----------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
KIT       := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY   := $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_SP  := $(KIT)/spice/sg13g2_stdcell.spice
PYTHON    ?= python3
SEQ       := build/seq
TOP       := build/top

.PHONY: all seq macro-top stimulus layout rules picture test test-python test-seq signoff pattern crossings step-check dc-path run-table datasheet logic reset-test flow model-bench clean

all: seq $(SEQ)/sg13g2_cells.v macro-top stimulus layout

# ----------------------------------------------------------------------------
# Sequencer: synthesis and SPICE netlist
# ----------------------------------------------------------------------------

seq: $(SEQ)/urbal_seq.sp

$(SEQ)/urbal_seq.json $(SEQ)/urbal_seq.v: rtl/urbal_seq.sv scripts/synth_seq.tcl
	mkdir -p $(SEQ)
	SEQ_OUT=$(SEQ) TMPDIR=/tmp yosys -c scripts/synth_seq.tcl > $(SEQ)/yosys.log 2>&1 \
	  || (tail -20 $(SEQ)/yosys.log; exit 1)

$(SEQ)/urbal_seq.sp: $(SEQ)/urbal_seq.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< --top urbal_seq --cells $(CELLS_SP) --spice $@

# Functional cell models come from the Liberty file, because Icarus can't
# read the specify blocks of the kit's own Verilog.
$(SEQ)/sg13g2_cells.v: $(LIBERTY)
	mkdir -p $(SEQ)
	yosys -q -p "read_liberty -ignore_miss_func $(LIBERTY); write_verilog -noattr $@"

# ----------------------------------------------------------------------------
# Macro as top-level blocks
# ----------------------------------------------------------------------------
# ngspice's .probe reaches the terminals of top-level instances only, and the
# sign-off maps .ic names onto the extracted core only below a top-level
# instance. The whole-macro benches therefore hold the macro's body at their
# own level, with VSS on ground.

macro-top: $(TOP)/urbal_macro_top.sp

$(TOP)/urbal_macro_top.sp: spice/urbal_macro.sp
	mkdir -p $(TOP)
	awk '/^\.ends urbal_macro/ { body = 0 } \
	     body && !(ports && /^\+/) { ports = 0; print } \
	     /^\.subckt urbal_macro / { body = 1; ports = 1 }' $< | sed 's/\bVSS\b/0/g' > $@

# ----------------------------------------------------------------------------
# Bench stimulus, committed, remade from scripts/stimulus.py
# ----------------------------------------------------------------------------
# Benches run at 50 kHz. The read energy bench runs at 500 kHz, and the
# tt-only all_words bench at 250 kHz.

PERIOD_pattern   := 20e-6
PERIOD_access    := 20e-6
PERIOD_hold      := 20e-6
PERIOD_energy    := 2e-6
PERIOD_all_words := 4e-6
PERIOD_retention := 20e-6
STIMULI := $(patsubst PERIOD_%,bench/stimulus/%.sp,$(filter PERIOD_%,$(.VARIABLES)))

# Stored cell states of the core and column benches
STATES := $(patsubst %,bench/stimulus/%_states.sp,read1 core_read read_worst vgnd)

stimulus: $(STIMULI) $(STATES) bench/stimulus/powerup.sp

bench/stimulus/%.sp: scripts/stimulus.py
	$(PYTHON) scripts/stimulus.py $* --period $(PERIOD_$*) --out $@

bench/stimulus/%_states.sp: scripts/initial_states.py
	$(PYTHON) scripts/initial_states.py $* --out $@

bench/stimulus/powerup.sp: scripts/power_up_states.py
	$(PYTHON) scripts/power_up_states.py --start 0.1 --out $@

# ----------------------------------------------------------------------------
# Core layout and the kit rules the sign-off deck leaves out
# ----------------------------------------------------------------------------

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE   ?= $(PYTHON)
CORE_GDS     := build/layout/urbal_core.gds

layout: $(CORE_GDS)

$(CORE_GDS): layout/urbal_core.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) URBAL_GDS=$@ klayout -zz -r layout/urbal_core.py

rules: $(CORE_GDS)
	$(PYTHON_EXE) scripts/layout_rules.py $(CORE_GDS)

picture: doc/urbal_core.png

doc/urbal_core.png: $(CORE_GDS) scripts/layout_png.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) URBAL_GDS=$< URBAL_PNG=$@ klayout -zz -r scripts/layout_png.py

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: test-python test-seq

test-python:
	$(PYTHON) -m pytest -q tests

test-seq: seq $(SEQ)/sg13g2_cells.v
	mkdir -p build/test
	iverilog -g2012 -o build/test/tb_seq_rtl.vvp tests/seq/tb_urbal_seq.sv rtl/urbal_seq.sv
	vvp -n build/test/tb_seq_rtl.vvp | tee build/test/tb_seq_rtl.log
	iverilog -g2012 -o build/test/tb_seq_gates.vvp tests/seq/tb_urbal_seq.sv $(SEQ)/urbal_seq.v $(SEQ)/sg13g2_cells.v
	vvp -n build/test/tb_seq_gates.vvp | tee build/test/tb_seq_gates.log
	grep -q "^[0-9]* passed, 0 failed" build/test/tb_seq_rtl.log
	grep -q "^[0-9]* passed, 0 failed" build/test/tb_seq_gates.log

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

signoff: seq macro-top
	signoff run signoff/urbal.toml

pattern: seq
	signoff sim signoff/urbal.toml pattern --corner tt

# Supply crossings, outside CI
# The array supply at one end of its range with the periphery supply at the
# other. The shifter and access benches run at each process skew, and the
# pattern bench at the slow skew, where it stopped or read a wrong bit
# before. Each run leaves its table in build/crossings.
CROSS_BENCHES := level_shifter access
CROSS_SKEWS   := tt slow fast sf fs
CROSS_LOW_HOT   := --at vdd=0.5 --at vddp=1.32 --at temp=85
CROSS_HIGH_COLD := --at vdd=0.7 --at vddp=1.08 --at temp=-20

crossings: seq macro-top
	for skew in $(CROSS_SKEWS); do \
	  signoff sim signoff/urbal.toml $(CROSS_BENCHES) --corner $$skew -j 2 \
	    $(CROSS_LOW_HOT) --out build/crossings/$$skew-low-hot; \
	  signoff sim signoff/urbal.toml $(CROSS_BENCHES) --corner $$skew -j 2 \
	    $(CROSS_HIGH_COLD) --out build/crossings/$$skew-high-cold; \
	done
	signoff sim signoff/urbal.toml pattern --corner slow $(CROSS_LOW_HOT) \
	  --out build/crossings/slow-low-hot-pattern
	signoff sim signoff/urbal.toml pattern --corner slow $(CROSS_HIGH_COLD) \
	  --out build/crossings/slow-high-cold-pattern

# Step check, outside CI
# Each whole-macro bench that runs at slow in the sign-off runs there once
# with its maximum step and once with a tenth of it. A figure that moves
# between the two is a solver fault, not a result.
STEP_BENCHES := pattern retention access powerup

step-check: seq macro-top
	$(PYTHON) scripts/solver_decks.py --divide 10 --out build/step/decks \
	  $(patsubst %,bench/%.sp,$(STEP_BENCHES))
	signoff sim signoff/urbal.toml $(STEP_BENCHES) --corner slow -j 4 --out build/step/full
	signoff sim signoff/urbal.toml $(STEP_BENCHES) --corner slow -j 4 -D decks=build/step/decks \
	  --out build/step/tenth

# DC path of every node, outside CI
# Each block in each state at the slow corner, twice, with the node shunts
# at 1 Tohm and 1000 Tohm. The list of nodes that only the shunts hold is
# left in build/dc_path.log.
dc-path: seq
	mkdir -p build
	$(PYTHON) -u scripts/dc_path.py --corner slow --out build/dc_path > build/dc_path.log; \
	  status=$$?; cat build/dc_path.log; exit $$status

# The run table from the logs of the last signoff run; RUN names that run
# and WALL gives its wall time in seconds.
run-table:
	$(PYTHON) scripts/run_table.py build/signoff/urbal --run "$(RUN)" --wall $(WALL) > doc/run_table.rst

# Datasheet tables and curves from the last signoff run of each
# configuration; RUN names that run.
SIGNOFF_OUT := build/signoff

datasheet:
	$(PYTHON) scripts/datasheet_figures.py $(SIGNOFF_OUT)/urbal/spec/values.csv \
	  --config signoff/urbal.toml --run "$(RUN)" > doc/datasheet_figures.rst
	$(PYTHON) scripts/datasheet_figures.py $(SIGNOFF_OUT)/urbal_core/spec/values.csv \
	  --config signoff/urbal_core.toml --run "$(RUN)" > doc/datasheet_core_figures.rst
	$(PYTHON) scripts/datasheet_plots.py $(SIGNOFF_OUT)/urbal --out doc

# ----------------------------------------------------------------------------
# Sequencer logic bench and reset test in Icarus
# ----------------------------------------------------------------------------

logic: seq $(SEQ)/sg13g2_cells.v
	$(PYTHON) bench/logic/run_logic.py --out build/logic

reset-test: seq $(SEQ)/sg13g2_cells.v
	$(PYTHON) bench/logic/run_logic.py --only reset --out build/logic

# ----------------------------------------------------------------------------
# Sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------
# Work folder build/flow/orfs. Prints the routing and slack figures. The
# target shares its name with the flow folder, so it must stay phony.

flow:
	bash flow/run.sh

# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------
# Block runs give the model's parameters at one corner, the model runs in
# Icarus and one read runs on the whole macro. MODEL_CORNER names the corner.

MODEL_CORNER ?= tt

model-bench: seq macro-top
	signoff sim signoff/urbal.toml model --corner $(MODEL_CORNER) --out build/model/$(MODEL_CORNER)

clean:
	rm -rf build
