CONFIG := signoff/selkie_vernier.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt_027C_1v80 ss_n20C_1v71 ff_105C_1v89
# An extracted whole-macro run holds about 2.7 GB, and the agreement bench runs its model
# characterisation beside its transistor run, so each parallel run is given 4 GB of memory.
CORES := $(shell n=$$(nproc); m=$$(awk '/^MemTotal:/ {print int($$2 / 4000000)}' /proc/meminfo); \
	[ $$m -lt $$n ] && n=$$m; [ $$n -lt 1 ] && n=1; echo $$n)
PYTEST ?= python3 -m pytest
comma := ,
space := $(subst ,, )
PYTHON_EXE ?= python3
LAYOUT_SOURCES := layout/vernier_array.py spice/vernier_array.spice spice/delay_stage.spice \
	spice/tspc_arbiter.spice spice/line_decoupling.spice
CROSSING_BENCHES := conditioner stability startup stage array

# The crossings of the supply and temperature ranges: each process at the other end of the supply,
# and at the other end of the temperature range. Each corner keeps its own resistor and capacitor
# corner.
CROSSINGS := slow_hot fast_cold fast_low slow_high
slow_hot := --corner ss_n20C_1v71 --at vdd=1.89 --at temp=105
fast_cold := --corner ff_105C_1v89 --at vdd=1.71 --at temp=-20
fast_low := --corner ff_105C_1v89 --at vdd=1.71
slow_high := --corner ss_n20C_1v71 --at vdd=1.89

.PHONY: run test unit layout cosim signoff stage trim trim_settle conditioner array corners mismatch crossings \
	droop_recovery_fine plots clean

# TYPICAL TRANSFER
run: layout cosim
	signoff sim $(CONFIG) transfer --corner tt_027C_1v80

# UNIT TESTS, LAYOUT AND CONTROL LOGIC, THEN SIGN-OFF ON EVERY CONFIGURATION
test: unit layout cosim signoff

unit:
	$(PYTEST) -q tests

# ARRAY LAYOUT, DRAWN FROM THE SPICE SIZES
layout: build/gds/vernier_array.gds

build/gds/vernier_array.gds: $(LAYOUT_SOURCES)
	$(PYTHON_EXE) layout/vernier_array.py --output $@

# CONTROL LOGIC FOR THE TRANSFER DECK
# A hold-off of one cycle raises arm at the first falling clock edge, as the deck's timing expects.
cosim: build/logic/selkie_vernier_ctrl.vvp

build/logic/selkie_vernier_ctrl.vvp: tb/selkie_vernier_ctrl_cosim.sv $(wildcard rtl/*.sv)
	mkdir -p build/logic
	iverilog -g2012 -s selkie_vernier_ctrl_cosim -Pselkie_vernier_ctrl_cosim.HOLD_OFF=1 -o $@ $^

signoff: layout cosim
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run -j $(CORES) $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# BLOCK BENCHES, NOT IN CI
stage trim trim_settle conditioner array: layout cosim
	for corner in $(CORNERS); do signoff sim $(CONFIG) $@ --corner $$corner; done

# EVERY ROW BENCH AT EVERY CORNER, ONE AT A TIME
corners: layout cosim
	for bench in transfer droop startup stability; do \
		for corner in $(CORNERS); do signoff sim $(CONFIG) $$bench --corner $$corner; done; \
	done

# FIVE FIXED-SEED MISMATCH SAMPLES OF THE ARRAY AT EACH CORNER, NOT IN CI
mismatch: layout cosim
	for corner in $(CORNERS); do \
		signoff sim -j $(CORES) $(CONFIG) array --samples 5 --corner $$corner --out build/mismatch/$$corner; \
	done

# SHORTEST BENCH OF EVERY BLOCK AT EVERY CROSSING, ONE AT A TIME, NOT IN CI
# A failed bench must not stop the others, so the status is kept and returned at the end.
crossings: layout cosim
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
		for point in $(CROSSINGS); do \
			echo "== $$bench $$point"; \
			case $$point in \
				slow_hot) options="$(slow_hot)";; fast_cold) options="$(fast_cold)";; \
				fast_low) options="$(fast_low)";; slow_high) options="$(slow_high)";; \
			esac; \
			signoff sim -j 1 $(CONFIG) $$bench $$options --out build/crossings/$$bench-$$point || status=1; \
		done; \
	done; \
	exit $$status

# THE RECOVERY ROW AT HALF THE TIME STEP, FOR ITS STEP ERROR, NOT IN CI
droop_recovery_fine: layout cosim
	signoff sim -j $(CORES) $(CONFIG) $@ --corner $(subst $(space),$(comma),$(CORNERS)) --out build/$@

# PICTURES FOR THE DOCS
# The datasheet's curves come from the last sign-off run in build/signoff, and matplotlib goes into
# the project's venv.
plots: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/vernier_array.gds doc/vernier_array_layout.png
	[ -x build/venv/bin/python ] || python3 -m venv build/venv
	build/venv/bin/pip install -q matplotlib
	build/venv/bin/python scripts/plot_datasheet.py build/signoff/selkie_vernier/spec doc

clean:
	rm -rf build spec
