# SWEEPS
# Outside CI: transistor sweeps over supply, input frequency and S3 width.
# The default goal stays the Makefile's wherever this file is included.
sweeps_default_goal := $(.DEFAULT_GOAL)

comma := ,
SWEEP_DIR       := build/sweeps
SWEEP_SUPPLIES  := 1.98,1.89,1.80,1.71,1.62
SWEEP_BINS      := 3,15,31
SWEEP_S3_WIDTHS := 36,24,14,9,6,4,2.6,1.7,1.2,0.9
# One MIM square a side: about 0.5, 1, 2 and 4 pF
SWEEP_HOST_SIDES := 15.7,22.17,31.47,44.5

# Each signoff call runs two simulations at a time. The lock holds sweeps started
# side by side (make -j) to one call.
SWEEP_RUN := flock $(SWEEP_DIR)/.lock /usr/bin/time -f "cpu_user_s %U" $(SIGNOFF) sim

.PHONY: sweep-supply sweep-frequency-transistors sweep-x sweep-load

sweep-supply: layout
	@mkdir -p $(SWEEP_DIR)
	tclsh sweeps/variants.tcl baseline $(SWEEP_DIR)/baseline
	$(SWEEP_RUN) configs/sweep_supply.toml sfdr sfdr_tg --corner tt,ss_27 --at vdd=$(SWEEP_SUPPLIES) \
	  -j 2 --out $(SWEEP_DIR)/runs/supply > $(SWEEP_DIR)/supply.log 2>&1; \
	tclsh sweeps/tables.tcl supply $(SWEEP_DIR)/supply.txt $(SWEEP_DIR)/supply.log $(SWEEP_SUPPLIES)

sweep-frequency-transistors: layout
	@mkdir -p $(SWEEP_DIR)
	tclsh sweeps/variants.tcl tone $(SWEEP_DIR)/frequency
	$(SWEEP_RUN) configs/sweep_frequency.toml sfdr_tone --corner tt --at tone_bin=$(SWEEP_BINS) \
	  -j 2 --out $(SWEEP_DIR)/runs/frequency > $(SWEEP_DIR)/frequency_transistors.log 2>&1; \
	tclsh sweeps/tables.tcl frequency $(SWEEP_DIR)/frequency_transistors.txt $(SWEEP_DIR)/frequency_transistors.log $(SWEEP_BINS)

# The noise row's own at runs noise at 85 C, and stability runs at 27 C.
sweep-x: layout
	@mkdir -p $(SWEEP_DIR)/x
	for width in $(subst $(comma), ,$(SWEEP_S3_WIDTHS)); do \
	  tclsh sweeps/variants.tcl flip $$width $(SWEEP_DIR)/x || exit 1; \
	  $(SWEEP_RUN) configs/sweep_x.toml noise stability --corner tt -D s3_width=$$width \
	    -j 2 --out $(SWEEP_DIR)/runs/x_$$width > $(SWEEP_DIR)/x/$$width.log 2>&1; \
	done; \
	tclsh sweeps/tables.tcl x $(SWEEP_DIR)/x.txt $(SWEEP_DIR)/x $(SWEEP_S3_WIDTHS)

# Phase margins and settling with the host's sampling capacitor swept, at the corners
# where the loop is fastest and slowest
sweep-load: layout
	@mkdir -p $(SWEEP_DIR)
	tclsh sweeps/variants.tcl load $(SWEEP_DIR)/load
	$(SWEEP_RUN) configs/sweep_load.toml stability_load settle_load --corner tt,ss_cold,ff_hot \
	  --at host_side=$(SWEEP_HOST_SIDES) -j 4 --out $(SWEEP_DIR)/runs/load > $(SWEEP_DIR)/load.log 2>&1; \
	status=$$?; grep -E '^(row|(stability|settle)_load )' $(SWEEP_DIR)/load.log; exit $$status

.DEFAULT_GOAL := $(sweeps_default_goal)
