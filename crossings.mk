# Block benches at the crossings of the corners, run by hand and kept in doc/crossings.md (not part of CI)

CROSSINGS_OUT := build/crossings
CROSSING_BENCHES := bias_startup bias_step ls_turnon dline

.PHONY: crossings

# signoff writes the decks at the three corners, and the script moves their headers to each crossing
crossings: netlist
	signoff sim signoff/rectifier.toml $(CROSSING_BENCHES) --corner tt,ss_cold,ff_hot -j 2 --out $(CROSSINGS_OUT)/signoff
	signoff sim signoff/rectifier.toml cmp_offset --corner tt,ss_cold,ff_hot --at full=1,0 --samples 2 -j 2 \
		--out $(CROSSINGS_OUT)/signoff_mismatch
	$(PYTHON) scripts/crossings.py --decks $(CROSSINGS_OUT)/signoff/spec --mismatch-decks $(CROSSINGS_OUT)/signoff_mismatch/spec \
		--out $(CROSSINGS_OUT)/runs --jobs 2 > $(CROSSINGS_OUT)/table.md; \
	status=$$?; cat $(CROSSINGS_OUT)/table.md; exit $$status
