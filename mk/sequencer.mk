SEQUENCER_BUILD := build/sequencer
SEQUENCER_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQUENCER_LIBERTY := $(SEQUENCER_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQUENCER_CELLS := $(SEQUENCER_STDCELL)/spice/sg13g2_stdcell.spice

.PHONY: sequencer
sequencer: netlist/buka_sequencer.spice

# The Yosys script reads the Liberty through this link, because it cannot
# expand $PDK_ROOT itself.
$(SEQUENCER_BUILD)/buka_sequencer.json: rtl/buka_sequencer.sv scripts/sequencer.ys
	@test -f "$(SEQUENCER_LIBERTY)" || { echo "sequencer: no Liberty at $(SEQUENCER_LIBERTY), is PDK_ROOT set?"; exit 1; }
	mkdir -p $(SEQUENCER_BUILD)
	ln -sf $(SEQUENCER_LIBERTY) $(SEQUENCER_BUILD)/stdcell_typ.lib
	yosys -q -l $(SEQUENCER_BUILD)/yosys.log -s scripts/sequencer.ys

netlist/buka_sequencer.spice: $(SEQUENCER_BUILD)/buka_sequencer.json scripts/sequencer_spice.py
	python3 scripts/sequencer_spice.py --cells $(SEQUENCER_CELLS) $< $@
