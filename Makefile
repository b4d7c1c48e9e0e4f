SHELL := /bin/bash
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c

# the logic and its d_cosim shim
RTL      := rtl/notch_shim.sv rtl/notch_ctrl.sv
VVP      := build/rtl/notch_shim.vvp
VLSO     := build/rtl/notch_shim_vl.so
GDS      := build/gds/notch_core.gds
GDS_COMP := build/gds/notch_comp.gds
PYTHON_EXE ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl lint generated demo test signoff pending clean crossings records layout layout-parallel plot rules offset-supply pulse-cref stalls \
        pytest logic flow model model-records datasheet plots \
        record-ramp record-ramp-early record-late record-dip record-dip-conv headroom comp-unit

all: rtl

# The logic as ngspice's d_cosim loads it (Icarus); benches name it as $ROOT/build/rtl/notch_shim.vvp.
rtl: $(VVP) $(VLSO)
$(VVP): $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $(abspath $@) $(RTL)

# The same logic built by Verilator (ngspice vlnggen) for the bench that trims and reads in two
# analyses of one run: Icarus's bridge does not start twice in one process. vlnggen names its
# library after a .v file only, so the .so is renamed.
$(VLSO): $(RTL)
	rm -rf build/rtl/vl && mkdir -p build/rtl/vl
	(cd build/rtl/vl && ngspice vlnggen $(abspath $(RTL)) > vlnggen.log)
	mv build/rtl/vl/.so $@

# The drawn timing core and comparator, their plots, and the project's own measure of LU.b and the
# wide-metal rules (with its cases) on both.
layout: $(GDS) $(GDS_COMP)
$(GDS): layout/notch_core.py layout/rows.py netlist/notch_core.sp
	$(PYTHON_EXE) layout/notch_core.py
$(GDS_COMP): layout/notch_comp.py layout/rows.py netlist/notch_comp.sp
	$(PYTHON_EXE) layout/notch_comp.py
plot: $(GDS) $(GDS_COMP)
	$(PYTHON_EXE) layout/plot.py notch_core
	$(PYTHON_EXE) layout/plot.py notch_comp
rules: $(GDS) $(GDS_COMP)
	$(PYTHON_EXE) tests/rules_test.py
	$(PYTHON_EXE) layout/rules.py $(GDS)
	$(PYTHON_EXE) layout/rules.py $(GDS_COMP)

# Four builds of the core at once, each into its own folder: all must succeed and write equal GDS
# files (signoff builds layout faults in parallel).
PARALLEL := build/layout-parallel
layout-parallel:
	rm -rf $(PARALLEL)
	pids=()
	for i in 1 2 3 4; do
	  mkdir -p $(PARALLEL)/$$i
	  $(PYTHON_EXE) layout/notch_core.py $(PARALLEL)/$$i/notch_core.gds > $(PARALLEL)/$$i/build.log 2>&1 &
	  pids+=($$!)
	done
	failed=0
	for i in 1 2 3 4; do
	  wait $${pids[$$((i - 1))]} || { echo "layout-parallel: build $$i failed, see $(PARALLEL)/$$i/build.log"; failed=1; }
	done
	[ $$failed = 0 ]
	for i in 2 3 4; do
	  cmp $(PARALLEL)/1/notch_core.gds $(PARALLEL)/$$i/notch_core.gds
	done
	echo "layout-parallel: four builds at once, all succeeded, four equal GDS files"

# Headroom by role, core and comparator on the schematic at the corners of tests/cases/headroom.toml
# and 0, 50, 100 C, the comparator at its threshold: a saturated device's least VDS - VDsat (50 mV),
# a held copy's largest current error against its diode (0.5 % signal path, 2 % bias); diodes and
# the supply level's branch are not judged here (build/headroom/table.md, recorded in
# doc/crossings.md). Fails on any miss, a device without a role or a run it cannot read.
headroom:
	python3 bench/headroom.py build/headroom

# One composite current unit of the comparator against its diodes on the core's ibp sink, 1.08 V
# against 1.32 V, at slow and at slow with bcs passives (0 C): the sink's share and the copy's share
# of the tail and step rows, printed apart. Recorded in doc/crossings.md.
UNIT := build/comp_unit
comp-unit: layout
	mkdir -p $(UNIT)
	{ echo 'include = "signoff/notch.toml"'; echo 'name = "notch-unit"'; echo '[[bench]]'; echo 'name = "comp_unit"'; \
	  echo 'deck = "bench/comp_unit.sp"'; echo '[[corner]]'; sed -n '/name = "ss_bcs"/,/^params/p' tests/cases/crossings.toml; } > $(UNIT)/notch.toml
	signoff sim $(UNIT)/notch.toml comp_unit --corner slow,ss_bcs --at temp=0 -j 2 --out $(UNIT)/run > $(UNIT)/run.txt 2>&1 || true
	grep -H -E '^(sink_108_pct|copy_108_pct|unit_108_pct|copy_ratio_108|vsg_mv|vsd_lower_mv|vsd_unit_mv) = ' $(UNIT)/run/spec/comp_unit/*/run.log \
	  | sed 's|$(UNIT)/run/spec/comp_unit/||; s|/run.log:| |' || { echo "comp-unit: no figures, see $(UNIT)/run.txt"; exit 1; }

# Verilator and Yosys (read_slang) must read the logic without complaint.
lint: $(RTL)
	mkdir -p build/rtl
	verilator --lint-only -Wall --top-module notch_ctrl rtl/notch_ctrl.sv
	verilator --lint-only -Wall --top-module notch_shim rtl/notch_shim.sv rtl/notch_ctrl.sv
	yosys -q -p 'read_slang rtl/notch_ctrl.sv; hierarchy -check -top notch_ctrl; synth -top notch_ctrl; check -assert; stat' > build/rtl/yosys.log
	echo "lint: Verilator and Yosys read rtl/notch_ctrl.sv"

# Generated files equal what their generators make now.
generated:
	python3 bench/loop_copy.py --check
	python3 netlist/notch_comp_regular.py --check

demo: rtl
	signoff sim signoff/notch.toml system --corner typical > build/demo.txt
	echo "Whole IP at the typical corner (tt, 1.2 V, 27 C): vdda ramps in 1 us, rst_n rises at 2 us,"
	echo "conv is held high: the logic trims the comparator, raises ready and converts back to back."
	grep -E '^(ready_us|trim_code|nconv|error_seen|pulse_us_1|count_1|pulse_us_2|count_2|count_error|pulse_error_ns|repeat_ns) =' \
	  build/signoff/notch.sim.system/spec/system/typical/run.log
	tail -n 3 build/demo.txt
	echo "The typical corner's model bench (block runs and the model at every degree) gives the line"
	echo "that turns the host's count into degrees:"
	signoff sim signoff/notch.toml model --corner typical > build/demo_model.txt
	python3 -m model.reading build/signoff/notch.sim.model/spec/model/typical/model_records.csv \
	  build/signoff/notch.sim.system/spec/system/typical/run.log

signoff: rtl layout
	for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	echo "== signoff/pending: what is not met or not built yet"
	cat signoff/pending

# The model's tests, the headroom script's and the logic bench's parser tests (pytest).
pytest:
	python3 -m pytest -q -p no:cacheprovider tests/test_model.py tests/test_headroom.py tb/test_logic_bench.py

# The logic's bench around its timing model and the reset test, into build/logic (signoff runs the
# same command as the bench logic).
logic:
	python3 tb/logic_bench.py build/logic

# The logic through the kit's stock OpenROAD flow and OpenSTA at both corners, into build/flow/work.
flow:
	python3 flow/run.py

# The model's records at every degree, the three corners, both cores and fixed mismatch seeds
# (about 25 minutes on 8 cores): doc/model_records.md and build/records/model/summary.csv.
model-records: rtl layout
	python3 -m model.records --samples 3

# The datasheet's plots and tables from the last `signoff run signoff/notch.toml` and the model's
# records; RUN names them (commit, date, where they ran).
RUN ?= $(shell git rev-parse --short HEAD) on $(shell date +%F)
plots:
	python3 doc/plots.py --signoff build/signoff/notch --records build/records/model --run "runs of commit $(RUN)"
	python3 doc/tables.py --signoff build/signoff/notch --run "signoff run signoff/notch.toml of commit $(RUN)"

# The model's bench at the typical corner (block runs, the model, the transistor runs).
model:
	signoff sim signoff/notch.toml model --corner typical

test: rtl lint generated rules layout-parallel pytest signoff pending

# Crossings of the specification's ranges (tests/cases/crossings.toml), each block's shortest bench
# once a corner at the corner's own temperature (offset: two fixed-seed samples). Recorded in doc/crossings.md.
CROSS        := build/crossings
CROSS_BENCH  := convert startup loop comp system
CROSS_CORNER := $(shell sed -n 's/^name = "\(.*\)"/\1/p' tests/cases/crossings.toml)

crossings: rtl
	mkdir -p $(CROSS)
	{ echo 'include = "signoff/notch.toml"'; echo 'name = "notch-crossings"'; cat tests/cases/crossings.toml; } > $(CROSS)/notch.toml
	for c in $(CROSS_CORNER); do
	  t=$$(python3 -c 'import sys, tomllib; print([k["temp"] for k in tomllib.load(open(sys.argv[1], "rb"))["corner"] if k["name"] == sys.argv[2]][0])' tests/cases/crossings.toml $$c)
	  echo "== $$c ($$t C)"
	  signoff sim $(CROSS)/notch.toml $(CROSS_BENCH) --corner $$c --at temp=$$t --samples 0 -j 3 --out $(CROSS)/$$c > $(CROSS)/$$c.txt 2>&1 || echo "$$c: a row missed or a run failed, see $(CROSS)/$$c.txt"
	  signoff sim $(CROSS)/notch.toml offset --corner $$c --at temp=$$t --samples 2 -j 2 --out $(CROSS)/$$c.offset > $(CROSS)/$$c.offset.txt 2>&1 || echo "$$c: a row missed or a run failed, see $(CROSS)/$$c.offset.txt"
	  cat $(CROSS)/$$c/spec/table.md $(CROSS)/$$c.offset/spec/table.md 2>/dev/null | grep -v 'not measured' || true
	done

# Recorded whole-IP runs at the three corners (tests/cases/records.toml), each prints failures = 0
# when it passes. Recorded in doc/crossings.md.
REC          := build/records
REC_CORNERS  := typical,slow,fast
REC_FIGURES  := failures|trim_code|bgood_us|ready_us|ready_again_us|bgood_fell|error_after_dip|error_after_next|before_vdda_failures|pulse_us|pulse_error_ns|delay_ns|count_error

records: record-ramp record-ramp-early record-late record-dip record-dip-conv

$(REC)/notch.toml: tests/cases/records.toml signoff/notch.toml
	mkdir -p $(REC)
	{ echo 'include = "signoff/notch.toml"'; echo 'name = "notch-records"'; cat tests/cases/records.toml; } > $@

define record
	signoff sim $(REC)/notch.toml $(1) --corner $(REC_CORNERS) $(2) -j 3 --out $(REC)/$@ > $(REC)/$@.txt 2>&1 || true
	grep -H -E '^($(REC_FIGURES)) = ' $(REC)/$@/spec/$(1)/*/run.log | sed 's|$(REC)/$@/spec/||; s|/run.log:| |' || echo "$@: no figures, see $(REC)/$@.txt"
endef

# vdda rises over 1 ms; rst_n at 1.08 V, or at 2 us (bgood's supply level must hold the trim)
record-ramp: rtl $(REC)/notch.toml
	$(call record,rec_ramp,)
record-ramp-early: rtl $(REC)/notch.toml
	$(call record,rec_ramp,--at rst_early=1)

# vdda 100 us after vddd, rst_n at 2 us
record-late: rtl $(REC)/notch.toml
	$(call record,rec_late,)

# a 10 us dip of vdda to 0.5 V after ready, and one during a conversion (error set for it)
record-dip: rtl $(REC)/notch.toml
	$(call record,rec_dip,)
record-dip-conv: rtl $(REC)/notch.toml
	$(call record,rec_dip,--at dip_in_conv=1)

clean:
	rm -rf build

# The 30 seeds trimmed at one supply end and read at the other (typical process, 27 C), recorded in
# doc/crossings.md.
offset-supply: rtl
	for d in "1.08 1.32" "1.32 1.08"; do
	  set -- $$d
	  signoff sim signoff/notch.toml offset_cross --corner typical --samples 30 -j 3 \
	    --at ttrim=27 --at tread=27 --at vtrim=$$1 --at vread=$$2 --out build/offset_supply_$$1_$$2 \
	    > build/offset_supply_$$1_$$2.txt 2>&1 || echo "signoff sim stopped: see build/offset_supply_$$1_$$2.txt"
	  echo "trimmed at $$1 V, read at $$2 V: $$(grep -o 'after_mv=[^)]*)' build/offset_supply_$$1_$$2.txt)"
	done

# The whole-IP pulse rows against a Cref 20% larger in the core's schematic alone (a copy of the
# tree under build/cref, not a fault): the pulse grows by about 20% while pulse_error_ns, which
# compares the pulse with the ramp's own crossing time, stays within its limit. Recorded in
# doc/crossings.md.
CREF := build/cref
pulse-cref: rtl
	rm -rf $(CREF) && mkdir -p $(CREF)/tree
	git ls-files -z | xargs -0 cp --parents -t $(CREF)/tree
	mkdir -p $(CREF)/tree/build
	cp -r build/rtl $(CREF)/tree/build/rtl
	sed -i 's/^XCr  ramp vss cap_cmim w=54.2u l=54.2u/XCr  ramp vss cap_cmim w=59.37u l=59.37u/' $(CREF)/tree/netlist/notch_core.sp
	grep -q 'w=59.37u l=59.37u' $(CREF)/tree/netlist/notch_core.sp
	signoff sim signoff/notch.toml system --corner typical --schematic --out $(CREF)/nominal > $(CREF)/nominal.txt 2>&1 || true
	(cd $(CREF)/tree && signoff sim signoff/notch.toml system --corner typical --schematic --out ../large > ../large.txt 2>&1) || true
	for v in nominal large; do
	  echo "== Cref $$v (schematic core, typical)"
	  grep -H -E '^(pulse_us_1|pulse_us_2|vref_mv_1|iref_na_1|delay_ns_1|pulse_error_ns|repeat_ns|count_error) =' $(CREF)/$$v/spec/system/typical/run.log || { echo "$$v: no figures, see $(CREF)/$$v.txt"; exit 1; }
	done

# Solver stalls ('timestep too small') and runs that printed no figure, in the runs that are here:
# the last signoff runs, the crossings, the recorded runs (the model's records included) and pulse-cref.
STALL_DIRS ?= $(wildcard build/signoff/notch build/signoff/core $(CROSS) $(REC) $(CREF))
stalls:
	[ -n "$(STALL_DIRS)" ] || { echo "stalls: no runs under build/"; exit 1; }
	python3 doc/stalls.py $(STALL_DIRS)
