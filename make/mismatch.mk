# Centre-frequency mismatch outside CI

MISMATCH_CORES ?= 2

.PHONY: mismatch

# Run freq_a with 8 fixed seeds at the corners nearest the centre-frequency limits
# Each run is a 13 us transient of the whole oscillator. The table is printed even when a row
# misses, and the target then fails.
mismatch: ctrl layout
	$(SIGNOFF) sim scripts/mismatch.toml freq_a --corner ss_hot,ff_cold --samples 8 \
	    -j $(MISMATCH_CORES) --out build/mismatch; status=$$?; \
	cat build/mismatch/spec/table.md; exit $$status
