# gulch-string

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS := spice/gs_string.spice spice/gs_tree.spice

.PHONY: all netlists sweep ramp cases test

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

test: netlists cases
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
