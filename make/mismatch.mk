# Centre-frequency mismatch outside CI

MISMATCH_CORES ?= 2

.PHONY: mismatch

# Run freq_a with 8 fixed seeds at both cold corners
# Each run is a 10 us transient of the whole oscillator, and the 18 runs took about 20 minutes on 2
# cores. The table is printed even when a row misses, and the target then fails.
mismatch: layout
	$(SIGNOFF) sim scripts/mismatch.toml freq_a --corner ss_cold,ff_cold --samples 8 \
	    -j $(MISMATCH_CORES) --out build/mismatch; status=$$?; \
	cat build/mismatch/spec/table.md; exit $$status
