CONFIG := signoff/selkie_vernier.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt_027C_1v80 ss_n20C_1v71 ff_105C_1v89
# An extracted whole-macro run holds about 2.6 GB, so at most six run at once in 24 GB.
CORES := $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)
PYTEST ?= python3 -m pytest
PYTHON_EXE ?= python3
LAYOUT_SOURCES := layout/vernier_array.py spice/vernier_array.spice spice/delay_stage.spice \
	spice/tspc_arbiter.spice spice/line_decoupling.spice
CROSSING_BENCHES := conditioner stability startup stage array

# The crossings of the supply and temperature ranges: slow process hot at the high supply, fast
# process cold at the low supply. Each corner keeps its own resistor and capacitor corner.
SLOW_HOT := --corner ss_n20C_1v71 --at vdd=1.89 --at temp=105
FAST_COLD := --corner ff_105C_1v89 --at vdd=1.71 --at temp=-20

.PHONY: run test unit layout signoff stage trim conditioner array corners mismatch crossings plots clean

# TYPICAL TRANSFER
run:
	signoff sim $(CONFIG) transfer --corner tt_027C_1v80

# UNIT TESTS, LAYOUT, THEN SIGN-OFF ON EVERY CONFIGURATION
test: unit layout signoff

unit:
	$(PYTEST) -q tests

# ARRAY LAYOUT, DRAWN FROM THE SPICE SIZES
layout: build/gds/vernier_array.gds

build/gds/vernier_array.gds: $(LAYOUT_SOURCES)
	$(PYTHON_EXE) layout/vernier_array.py --output $@

signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run -j $(CORES) $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# BLOCK BENCHES, NOT IN CI
stage trim conditioner array:
	for corner in $(CORNERS); do signoff sim $(CONFIG) $@ --corner $$corner; done

# EVERY ROW BENCH AT EVERY CORNER, ONE AT A TIME
corners:
	for bench in transfer droop startup stability; do \
		for corner in $(CORNERS); do signoff sim $(CONFIG) $$bench --corner $$corner; done; \
	done

# FIVE FIXED-SEED MISMATCH SAMPLES OF THE ARRAY AT EACH CORNER, NOT IN CI
mismatch:
	for corner in $(CORNERS); do \
		signoff sim -j $(CORES) $(CONFIG) array --samples 5 --corner $$corner --out build/mismatch/$$corner; \
	done

# SHORTEST BENCH OF EVERY BLOCK AT BOTH CROSSINGS, ONE AT A TIME, NOT IN CI
# A failed bench must not stop the others, so the status is kept and returned at the end.
crossings:
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
		echo "== $$bench slow_hot"; \
		signoff sim -j 1 $(CONFIG) $$bench $(SLOW_HOT) --out build/crossings/$$bench-slow_hot || status=1; \
		echo "== $$bench fast_cold"; \
		signoff sim -j 1 $(CONFIG) $$bench $(FAST_COLD) --out build/crossings/$$bench-fast_cold || status=1; \
	done; \
	exit $$status

# LAYOUT PICTURE FOR THE DOCS
plots: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/vernier_array.gds doc/vernier_array_layout.png

clean:
	rm -rf build spec
