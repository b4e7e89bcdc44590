PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= ac
CORNER ?= tt

.PHONY: all signoff check test sim loop-deck crossings clean

all: signoff

# the main job: every check of the cascade's configuration
signoff:
	signoff run signoff/hohtap.toml

# the tests: the measurements' own tests, then sign-off of every configuration
check: test
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing
sim:
	signoff sim signoff/hohtap.toml $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings of the ranges, outside ci
CROSSINGS := fast_hot_low slow_low_rc fast_high_rc
crossings:
	@for bench in func range loop startup ac; do \
		for corner in $(CROSSINGS); do \
			signoff sim crossings/hohtap_crossings.toml $$bench --corner $$corner || exit $$?; \
		done; \
	done

# the loop bench's broken copies of the bias block, after any change to it
loop-deck:
	$(PYTHON) benches/make_loop.py

clean:
	rm -rf build spec
