# Crossings outside CI

CROSSING_CORNERS := ss_cold_high,ff_hot_low,ff_hot_high,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
CROSSING_BENCHES := ota dnl startup freq_a freq_b
CROSSING_CORES ?= 4

.PHONY: crossings

# Run the shortest bench of each block once at every crossing, without mismatch
crossings: ctrl layout
	$(SIGNOFF) sim scripts/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	    --samples 0 -j $(CROSSING_CORES) --out build/crossings
	cat build/crossings/spec/table.md
