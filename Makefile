# gulch-string

SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS := spice/gs_string.spice spice/gs_tree.spice

.PHONY: all netlists sweep ramp cases test layout plots-layout crossings

all: netlists

# GENERATED NETLISTS
spice/gs_string.spice: spice/gen_string.tcl
	tclsh spice/gen_string.tcl

spice/gs_tree.spice: spice/gen_tree.tcl
	tclsh spice/gen_tree.tcl

netlists: $(NETLISTS)

# MAIN JOB: the 256-code sweep at tt, DNL and INL
sweep: netlists
	$(SIGNOFF) sim signoff/gulch_string.toml sweep --corner tt --samples 0

ramp: netlists
	$(SIGNOFF) sim signoff/gulch_string.toml ramp --corner tt --samples 0

# TESTS
cases:
	tclsh tests/run_cases.tcl

test: netlists layout cases
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# LAYOUT
# The buffer core is built in a fresh folder: a stale .mag there breaks gds write.
layout:
	rm -rf build/layout build/gds/gs_buffer.gds
	mkdir -p build/layout build/gds
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../layout/gs_buffer.tcl < /dev/null > magic.log 2>&1
	@test -s build/gds/gs_buffer.gds || { tail -20 build/layout/magic.log; echo "layout: no GDS written" >&2; exit 1; }

# layout plot for the docs, outside CI
plots-layout: layout
	klayout -zz -rd gds=build/gds/gs_buffer.gds -rd png=doc/plots/gs_buffer_layout.png -r doc/plots/gs_buffer_layout.py

# CROSSINGS
# The shortest bench of each block at the crossings of the specification's ranges,
# outside CI. The runs and their figures are left in build/crossings, and the target
# fails when a row is missed there.
CROSSING_BENCHES := tree overlap transfer loop tswitch tedge offset settle sweep atest
CROSSING_JOBS ?= 2
crossings: netlists
	rm -rf build/crossings
	mkdir -p build/crossings
	$(SIGNOFF) sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) -j $(CROSSING_JOBS) \
	  --samples 0 --out build/crossings/runs > build/crossings/summary.txt 2>&1; \
	  status=$$?; cat build/crossings/summary.txt; exit $$status
