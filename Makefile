SIGNOFF ?= signoff
CONFIG  := signoff/pilot_track.toml
BENCH   ?= function
CORNER  ?= tt

LOGIC_SOURCES := logic/trim_sar.sv logic/trim_sar_cosim.sv

.PHONY: all main logic test-tcl check signoff test sim clean

all: test

# Whole circuit at the typical corner
main:
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# One bench at one corner while designing
sim:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# LOGIC
logic: build/logic/trim_sar_cosim.vvp build/logic/trim_sar_synth.v

build/logic/trim_sar_cosim.vvp: $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(LOGIC_SOURCES)

build/logic/trim_sar_synth.v: logic/trim_sar.sv
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -p "read_slang $<; synth -top trim_sar; check -assert; write_verilog -noattr $@"

# TESTS
test-tcl:
	tclsh tests/all.tcl

check: logic
	tclsh tests/own_checks.tcl

signoff:
	$(SIGNOFF) run $(CONFIG)

# The own checks read the benches of the sign-off run, which has just been made.
test: logic test-tcl
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	tclsh tests/own_checks.tcl --from build/signoff/pilot_track/spec || status=1; \
	exit $$status

clean:
	rm -rf build
