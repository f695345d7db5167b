SIGNOFF ?= signoff
CONFIG  := signoff/pilot_track.toml
BENCH   ?= function
CORNER  ?= tt

LOGIC_SOURCES := logic/trim_sar.sv logic/channel_sequencer.sv logic/pilot_logic.sv

.PHONY: all main logic logic-gates layout layout-picture test-tcl check signoff test sim crossings mux-offset-samples flow sweeps sweep-frequency-model spectrum-data plots clean

all: test

# Whole circuit at the typical corner
main: layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# One bench at one corner while designing
sim: layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# LOGIC
# Both d_cosim wrappers, and the synthesis check of the logic top
logic: build/logic/trim_sar_cosim.vvp build/logic/pilot_logic_cosim.vvp build/logic/pilot_logic_synth.v

build/logic/trim_sar_cosim.vvp: logic/trim_sar.sv logic/trim_sar_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s trim_sar_cosim -o $@ $^

build/logic/pilot_logic_cosim.vvp: $(LOGIC_SOURCES) logic/pilot_logic_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s pilot_logic_cosim -o $@ $^

build/logic/pilot_logic_synth.v: $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -p "read_slang $^; synth -top pilot_logic; check -assert; write_verilog -noattr $@"

# Outside CI: the logic bench on the flow's final netlist with the kit's functional
# cell models. It lists every miss and fails on any but the X and Z cases on cmp,
# which the gates can't pass (doc/corners.rst).
FLOW_NETLIST := build/signoff/pilot_track.sim.trim_flow/spec/trim_flow/tt/flow/results/sky130hd/pilot_logic/base/6_final.v

$(FLOW_NETLIST): $(LOGIC_SOURCES) flow/pilot_logic/config.mk flow/pilot_logic/constraint.sdc benches/trim_flow.tcl
	$(SIGNOFF) sim $(CONFIG) trim_flow --corner tt
	@test -s $@ || { echo "logic-gates: the flow wrote no $@" >&2; exit 1; }

logic-gates: $(FLOW_NETLIST)
	@mkdir -p build/logic_gates
	SIGNOFF_DIR=$(CURDIR)/build/logic_gates tclsh benches/trim_logic.tcl --netlist $(FLOW_NETLIST) > build/logic_gates/trim_logic.out 2>&1; \
	status=$$?; cat build/logic_gates/trim_logic.out; exit $$status

# LAYOUT
layout:
	@mkdir -p build/layout && rm -f build/layout/sampler_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/sampler_core.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/sampler_core.gds || { grep -i -m5 error build/layout/magic.log; exit 1; }

layout-picture: layout
	$(PYTHON_EXE) doc/layout_picture.py build/layout/sampler_core.gds doc/sampler_core_layout.png

# TESTS
test-tcl:
	tclsh tests/all.tcl

check: logic
	tclsh tests/own_checks.tcl

signoff: layout
	$(SIGNOFF) run signoff/sampler_core.toml
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/mux_sample_hold.toml

# The drawn core is judged on its own first, then simulated in every bench of the
# whole circuit, without and then with the multiplexer. The two configurations run
# one after the other: side by side, signoff starts the sample-and-hold's runs in the
# order of its locked rows, so model_agree started last and the run took longer
# (doc/cpu.rst). The own checks that need no signoff run go beside them, and the
# stress checks then read the function and mux_function runs.
test: logic layout test-tcl
	@mkdir -p build/own
	status=0; \
	tclsh tests/own_checks.tcl --beside > build/own/beside.out 2>&1 & beside=$$!; \
	$(SIGNOFF) run signoff/sampler_core.toml || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(SIGNOFF) run signoff/mux_sample_hold.toml || status=1; \
	wait $$beside; \
	tclsh tests/own_checks.tcl --from build/signoff/pilot_track/spec build/signoff/mux_sample_hold/spec || status=1; \
	exit $$status

clean:
	rm -rf build

# CROSSINGS
# Outside CI: each block's shortest benches at the crossings of the specification's
# ranges, and fast and cold at 1.98 V, where logic overshoot is largest.
CROSSING_BENCHES := function stability startup

crossings: layout
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner ss_cold > build/crossings/$$bench.ss_cold.log 2>&1; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner ff_hot --at vdd=1.62 > build/crossings/$$bench.ff_hot_1v62.log 2>&1; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner ff_hot --at temp=-20 > build/crossings/$$bench.ff_cold.log 2>&1; \
	  $(SIGNOFF) sim configs/passives.toml $$bench --corner ss_cold_low_rc,ff_hot_high_rc > build/crossings/$$bench.passives.log 2>&1; \
	done; \
	grep -h -E '^(row|[a-z_]+ (ss|ff))' build/crossings/*.log

# MULTIPLEXER OFFSET WITH MISMATCH
# Outside CI: twenty fixed-seed mismatch samples of mux_function at tt, about
# 5.5 CPU-min each, with the figures of every sample in the log.
mux-offset-samples: logic layout
	@mkdir -p build/mux_offset
	$(SIGNOFF) sim configs/mux_offset.toml mux_function --corner tt > build/mux_offset/mux_function.log 2>&1; \
	status=$$?; grep -E '^(row|mux_function )' build/mux_offset/mux_function.log; exit $$status

# LOGIC FLOW
# The stock OpenROAD flow on pilot_logic, as CI runs it in signoff run
flow:
	$(SIGNOFF) sim $(CONFIG) trim_flow --corner tt

# SWEEPS
# Outside CI. The model's frequency sweep makes its own block runs at tt.
include sweeps/sweeps.mk

sweep-frequency-model: layout
	@mkdir -p build/sweeps
	$(SWEEP_RUN) configs/model_sweep.toml model_sweep --corner tt --out build/sweeps/runs/model > build/sweeps/frequency_model.log 2>&1; \
	status=$$?; tail -3 build/sweeps/frequency_model.log; \
	cp build/sweeps/runs/model/spec/model_sweep/tt/model_frequency.dat build/sweeps/frequency_model.txt && exit $$status

sweeps: sweep-x sweep-frequency-model sweep-frequency-transistors sweep-supply

# DATASHEET PLOTS
# From the tables in doc/data, which the sweep targets and spectrum-data write
AGREE_RUN := build/signoff/pilot_track.sim.model_agree/spec/model_agree/tt

spectrum-data:
	$(SIGNOFF) sim $(CONFIG) model_agree --corner tt
	tclsh doc/plots/spectrum_data.tcl $(AGREE_RUN)/held.dat $(AGREE_RUN)/model_record.dat doc/data/spectrum_tt.dat

plots:
	tclsh doc/plots/x_lecture.tcl doc/data/x.dat doc/data/x_lecture.dat
	for script in doc/plots/*.gp; do gnuplot $$script || exit 1; done
