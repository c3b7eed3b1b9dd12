# Corner crossings: tone, settling and loops once at the combinations CI does not run

CROSSING_CORNERS := ff_cold,tt_low,tt_high,sf,fs
CROSSING_BENCHES := tone settle1 settle2 settle3 loop1 loop2 loop3

.PHONY: crossings

# The doc is written even when rows miss, because every figure is recorded.
crossings: all
	-signoff sim signoff/crossings/alcyra_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 8 --out build/crossings | tee build/crossings.log
	python3 scripts/crossings_doc.py build/crossings/spec/values.csv --log build/crossings.log > build/crossings.md
	cp build/crossings.md doc/crossings.md
