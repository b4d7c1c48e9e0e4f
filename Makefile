# Notch-Thermo: build and test.
#   make demo   the whole circuit at the typical corner: power-up, trim, two conversions
#   make test   everything CI checks: the logic built and linted, then `signoff run` on each
#               configuration in signoff/, then the pending list
SHELL := /bin/bash
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c

# the shim first: its timescale then covers notch_ctrl too
RTL      := rtl/notch_shim.sv rtl/notch_ctrl.sv
VVP      := build/rtl/notch_shim.vvp
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl lint generated demo test signoff pending clean

all: rtl

# The logic as ngspice's d_cosim loads it (Icarus); benches name it as $ROOT/build/rtl/notch_shim.vvp.
rtl: $(VVP)
$(VVP): $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $(abspath $@) $(RTL)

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
	grep -E '^(ready_us|trim_code|nconv|error_seen|pulse1_us|count1|pulse_us|count|count_error) =' \
	  build/signoff/notch.sim.system/spec/system/typical/run.log
	tail -n 3 build/demo.txt

signoff: rtl
	for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	echo "== signoff/pending: what is not met or not built yet"
	cat signoff/pending

test: rtl lint generated signoff pending

clean:
	rm -rf build
