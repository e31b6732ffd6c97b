# Nemap: layouts and netlists of every case in tests/cases, then the tests

export PDK := ihp-sg13g2

CASES := $(sort $(wildcard tests/cases/*.case))
CELLS := $(notdir $(basename $(CASES)))
LIBRARY := $(wildcard lib/nemap/*.tcl)
CONFIGS := primitives bandgap buffer

.PHONY: all gds netlists test check-layout signoff benches ladders clean

all: gds netlists

gds: $(CELLS:%=build/gds/%.gds)

TESTBENCHES := line supply spread psrr startup

netlists: $(CELLS:%=build/spice/%.spice) build/spice/bandgap.spice \
	$(TESTBENCHES:%=build/spice/tb_%.spice)

build/gds/%.gds build/spice/%.spice: tests/cases/%.case $(LIBRARY)
	tclsh lib/nemap/build.tcl $< build

# The bandgap and its ladders, from the schematics. xschem can write a netlist
# with symbols missing and still exit 0, so its log is read as well.
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc

build/spice/bandgap.spice: $(SCHEMATICS)
	@mkdir -p build/spice build/log
	@rm -f $@
	xschem --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1' -n -s -q -x -r \
		-o build/spice -N bandgap.spice xschem/bandgap.sch \
		< /dev/null > build/log/bandgap.xschem.log 2>&1 \
		|| { cat build/log/bandgap.xschem.log; rm -f $@; exit 1; }
	@if grep -q -i -e 'not found' -e 'error' -e 'unable' build/log/bandgap.xschem.log; then \
		cat build/log/bandgap.xschem.log; rm -f $@; exit 1; fi
	@grep -q '^\.subckt bandgap ' $@ || { echo "$@ holds no .subckt bandgap"; rm -f $@; exit 1; }
	@echo "xschem: $@"

# the testbenches, netlisted as plain decks for signoff
build/spice/tb_%.spice: xschem/tb_%.sch $(SCHEMATICS)
	@mkdir -p build/spice build/log
	@rm -f $@
	xschem --rcfile xschem/xschemrc -n -s -q -x -r -o build/spice -N tb_$*.spice $< \
		< /dev/null > build/log/tb_$*.xschem.log 2>&1 \
		|| { cat build/log/tb_$*.xschem.log; rm -f $@; exit 1; }
	@if grep -q -i -e 'not found' -e 'error' -e 'unable' -e 'skipping' build/log/tb_$*.xschem.log; then \
		cat build/log/tb_$*.xschem.log; rm -f $@; exit 1; fi
	@grep -q '^\.control' $@ || { echo "$@ holds no control block"; rm -f $@; exit 1; }
	@echo "xschem: $@"

test: all
	@status=0; \
	for test in tests/test_*.tcl; do \
		echo "== $$test"; \
		tclsh $$test || status=1; \
	done; \
	exit $$status

# closed rings and coinciding centroids, judged on each built GDS
check-layout: gds
	@status=0; \
	for cell in $(CELLS); do \
		tclsh lib/nemap/check_layout.tcl build/gds/$$cell.gds $$cell || status=1; \
	done; \
	exit $$status

signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || status=1; \
	done; \
	exit $$status

# the bench decks are generated and committed
benches:
	tclsh benches/npn_bench.tcl > benches/npn.sp
	tclsh benches/res_bench.tcl > benches/res.sp

# so are the ladders' and their drivers' schematics and symbols, and the testbenches' trim code
ladders:
	tclsh xschem/trim_ladder.tcl
	tclsh xschem/trim_code.tcl
	$(MAKE) build/spice/bandgap.spice
	tclsh xschem/thermal_nodesets.tcl build/spice/bandgap.spice $(TESTBENCHES:%=xschem/tb_%.sch)

clean:
	rm -rf build
