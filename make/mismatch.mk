# Centre-frequency mismatch outside CI

MISMATCH_CORES ?= 2

.PHONY: mismatch

# Run freq_a with 8 fixed seeds at both cold corners
# Each run is a 10 us transient of the whole oscillator, so the 16 runs take about an hour on 2 cores.
mismatch: layout
	$(SIGNOFF) sim scripts/mismatch.toml freq_a --corner ss_cold,ff_cold --samples 8 \
	    -j $(MISMATCH_CORES) --out build/mismatch
	cat build/mismatch/spec/table.md
