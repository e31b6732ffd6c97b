# Nemap: layouts and netlists of every case in tests/cases, then the tests

export PDK := ihp-sg13g2

CASES := $(sort $(wildcard tests/cases/*.case))
CELLS := $(notdir $(basename $(CASES)))
LIBRARY := $(wildcard lib/nemap/*.tcl)
CONFIGS := primitives bandgap buffer

.PHONY: all gds netlists test signoff benches clean

all: gds netlists

gds: $(CELLS:%=build/gds/%.gds)

netlists: $(CELLS:%=build/spice/%.spice)

build/gds/%.gds build/spice/%.spice: tests/cases/%.case $(LIBRARY)
	tclsh lib/nemap/build.tcl $< build

test: all
	@status=0; \
	for test in tests/test_*.tcl; do \
		echo "== $$test"; \
		tclsh $$test || status=1; \
	done; \
	exit $$status

signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || status=1; \
	done; \
	exit $$status

# the bench deck is generated and committed
benches:
	tclsh benches/npn_bench.tcl > benches/npn.sp

clean:
	rm -rf build
