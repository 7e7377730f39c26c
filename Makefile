CONFIG := signoff/selkie_vernier.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt_027C_1v80 ss_n20C_1v71 ff_105C_1v89
CORES := $(shell nproc)
PYTEST ?= python3 -m pytest

.PHONY: run test unit signoff stage trim conditioner corners clean

# TYPICAL TRANSFER
run:
	signoff sim $(CONFIG) transfer --corner tt_027C_1v80

# UNIT TESTS, THEN SIGN-OFF ON EVERY CONFIGURATION
test: unit signoff

unit:
	$(PYTEST) -q tests

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run -j $(CORES) $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# BLOCK BENCHES, NOT IN CI
stage trim conditioner:
	for corner in $(CORNERS); do signoff sim $(CONFIG) $@ --corner $$corner; done

# EVERY ROW BENCH AT EVERY CORNER, ONE AT A TIME
corners:
	for bench in transfer droop startup stability; do \
		for corner in $(CORNERS); do signoff sim $(CONFIG) $$bench --corner $$corner; done; \
	done

clean:
	rm -rf build spec
