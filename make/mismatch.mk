# Centre-frequency mismatch outside CI

MISMATCH_CORES ?= 2
MISMATCH_SAMPLES ?= 8
MISMATCH_CORNERS ?= ss_hot,ff_cold
MISMATCH_OUT ?= build/mismatch

# Seed table from values.csv, a line for each run and a column for each row
# A mismatch row and its nominal row share a column, so the nominal run heads its seeds.
SEED_TABLE = \
	NR == 1 { if ($$1 != "row" || $$2 != "where" || $$3 != "value") bad = "header " $$0; next } \
	NF < 3 || $$3 !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$$/ { bad = "line " NR ": " $$0; exit } \
	{ name = $$1; sub(/_mismatch$$/, "", name); \
	  if (!(name in known)) { known[name] = 1; column[++columns] = name } \
	  if (!($$2 in seen)) { seen[$$2] = 1; place[++places] = $$2 } \
	  value[$$2, name] = $$3 } \
	END { if (bad == "" && places == 0) bad = "no values"; \
	      if (bad != "") { print "seed table: " FILENAME ": " bad > "/dev/stderr"; exit 1 } \
	      line = "| Run |"; rule = "|---|"; \
	      for (c = 1; c <= columns; c++) { line = line " " column[c] " |"; rule = rule "---|" } \
	      print line; print rule; \
	      for (p = 1; p <= places; p++) { line = "| " place[p] " |"; \
	          for (c = 1; c <= columns; c++) \
	              line = line " " (((place[p], column[c]) in value) ? sprintf("%.4g", value[place[p], column[c]]) : "") " |"; \
	          print line } }

.PHONY: mismatch

# Run freq_a and freq_b with fixed seeds at ss_hot and ff_cold, nearest range A's centre-frequency
# limits and range B's upper one. Range B's lower limit lies nearest at ss_cold, which is not run.
# Each run is a 13 us transient of the whole oscillator in range A, and a longer one in range B.
# Both tables are printed even when a row misses, and the target then fails.
mismatch: ctrl layout
	$(SIGNOFF) sim scripts/mismatch.toml freq_a freq_b --corner $(MISMATCH_CORNERS) \
	    --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_CORES) --out $(MISMATCH_OUT); status=$$?; \
	cat $(MISMATCH_OUT)/spec/table.md || status=1; \
	echo "Every run, nominal and seeded:"; \
	awk -F, '$(SEED_TABLE)' $(MISMATCH_OUT)/spec/values.csv || status=1; \
	exit $$status
