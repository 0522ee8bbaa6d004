CROSSINGS_CONFIG := mk/crossings.toml
CROSSINGS_OUT := build/crossings
CROSSINGS_CORES ?= $(shell nproc)
CROSSING_BLOCK_BENCHES := snm_read snm_hold write sa_offset sae_margin sleep wake wake_forced read
CROSSING_FUNCTION_BENCHES := checkerboard checkerboard_inverse
CROSSING_PASSIVE_BENCHES := wake read

.PHONY: crossings

# Outside CI. Slow and cold is the locked ss_cold corner, which CI runs whole. Each crossing's
# figures are kept in build/crossings/NAME.log, and a bench that fails there is reported while
# the others still run.
crossings: all venv
	mkdir -p $(CROSSINGS_OUT)
	-PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim -j $(CROSSINGS_CORES) $(CROSSINGS_CONFIG) $(CROSSING_BLOCK_BENCHES) \
	    --corner ff_low --out $(CROSSINGS_OUT)/ff_low > $(CROSSINGS_OUT)/ff_low.log 2>&1
	-PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim -j $(CROSSINGS_CORES) $(CROSSINGS_CONFIG) $(CROSSING_FUNCTION_BENCHES) \
	    --corner ff_low --out $(CROSSINGS_OUT)/ff_low_function > $(CROSSINGS_OUT)/ff_low_function.log 2>&1
	-PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim -j $(CROSSINGS_CORES) $(CROSSINGS_CONFIG) $(CROSSING_PASSIVE_BENCHES) \
	    --corner ss_cap_bcs,ff_cap_wcs --out $(CROSSINGS_OUT)/passives > $(CROSSINGS_OUT)/passives.log 2>&1
	grep -h "^row " $(CROSSINGS_OUT)/ff_low.log $(CROSSINGS_OUT)/ff_low_function.log $(CROSSINGS_OUT)/passives.log
