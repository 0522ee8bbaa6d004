CROSSINGS_CONFIG := mk/crossings.toml
CROSSINGS_OUT := build/crossings
CROSSING_BLOCK_BENCHES := snm_read snm_hold write sa_offset sa_resolve sleep wake wake_forced read
CROSSING_PASSIVE_BENCHES := wake read active

.PHONY: crossings

# Outside CI. Each crossing's figures are kept in build/crossings/CORNER.log for the verification notes;
# a bench that fails there is reported and the others still run.
crossings: all venv
	mkdir -p $(CROSSINGS_OUT)
	for corner in ss_cold ff_low; do \
	    PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CROSSINGS_CONFIG) $(CROSSING_BLOCK_BENCHES) \
	        --corner $$corner --out $(CROSSINGS_OUT)/$$corner > $(CROSSINGS_OUT)/$$corner.log 2>&1 || true; \
	done
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CROSSINGS_CONFIG) checkerboard checkerboard_inverse \
	    --corner ff_low --out $(CROSSINGS_OUT)/ff_low_function > $(CROSSINGS_OUT)/ff_low_function.log 2>&1 || true
	for corner in ss_cap_bcs ff_cap_wcs; do \
	    PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CROSSINGS_CONFIG) $(CROSSING_PASSIVE_BENCHES) \
	        --corner $$corner --out $(CROSSINGS_OUT)/$$corner > $(CROSSINGS_OUT)/$$corner.log 2>&1 || true; \
	done
	grep -h "^row " $(CROSSINGS_OUT)/*.log
