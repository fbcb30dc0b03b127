# gulch-string

SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS := spice/gs_string.spice spice/gs_tree.spice
MODEL_CODES := model/gs_dac_parameters.vams model/gs_dac_select.vams

.PHONY: all netlists model sweep ramp sequencer-bench sequencer-flow testmode-ramp tree-record cases test layout plots datasheet-table plots-layout crossings

all: netlists

# GENERATED NETLISTS
spice/gs_string.spice: spice/gen_string.tcl
	tclsh spice/gen_string.tcl

spice/gs_tree.spice: spice/gen_tree.tcl
	tclsh spice/gen_tree.tcl

netlists: $(NETLISTS) $(MODEL_CODES)

# MODEL
# The model's 256 code parameters and their case are typed out by a generator.
# The benches compile their own copy in their run folders; `make model` checks that
# OpenVAF takes it.
$(MODEL_CODES): model/gen_codes.tcl
	tclsh model/gen_codes.tcl

model: build/model/gs_dac.osdi

build/model/gs_dac.osdi: model/gs_dac.va $(MODEL_CODES)
	mkdir -p build/model
	openvaf model/gs_dac.va -o build/model/gs_dac.osdi

# MAIN JOB: the 256-code sweep at tt on the drawn blocks: DNL, INL, rising steps and the
# model's agreement, the fitted model run beside the transistors
sweep: netlists layout
	$(SIGNOFF) sim signoff/gulch_string.toml sweep --corner tt --samples 0

ramp: netlists
	$(SIGNOFF) sim signoff/gulch_string.toml ramp --corner tt --samples 0

# SEQUENCER
sequencer-bench:
	$(SIGNOFF) sim signoff/gulch_string.toml seq_bench --corner tt --samples 0

sequencer-flow:
	$(SIGNOFF) sim signoff/gulch_string.toml seq_flow --corner tt --samples 0

# LONG RECORD, outside CI: the test-mode run through the sequencer's RTL over all
# 256 codes at the least hold, at ss_hot, from its own bench entry
testmode-ramp: netlists layout
	$(SIGNOFF) sim signoff/gulch_string.toml testmode_ramp --corner ss_hot \
	  --samples 0 -j 1 --out build/testmode-ramp

# TREE RECORD, outside CI: the tree bench's path resistance and leakage at all 256
# codes and five corners, each code's figures in its run's log (the tree bench reads
# 16 of the codes). Its ff_cold run takes some half an hour of one core.
TREE_RECORD_JOBS ?= 2
tree-record: netlists
	$(SIGNOFF) sim signoff/gulch_string.toml tree_record --corner tt,ss_cold,ss_hot,ff_cold,ff_hot \
	  --samples 0 -j $(TREE_RECORD_JOBS) --out build/tree-record

# TESTS
cases:
	tclsh tests/run_cases.tcl

# The configurations run side by side, each into its own log, printed when all are done.
# The DAC's takes signoff's own share of the cores; each drawn block's own configuration
# runs one simulation at a time beside it, so that the machine is not oversubscribed and
# no run reaches its wall-clock time-out for want of a core (design notes, CI time: step 6).
BLOCK_JOBS ?= 1
test: netlists model layout cases
	@mkdir -p build/test
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in gulch_string) jobs="";; *) jobs="-j $(BLOCK_JOBS)";; esac; \
	  ( $(SIGNOFF) run $$config $$jobs > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/test/$$name.log; \
	  test "$$(cat build/test/$$name.status)" = 0 || status=1; \
	done; exit $$status

# LAYOUT
# Each drawn cell is built in a fresh folder of its own (a stale .mag there breaks gds
# write) and writes build/gds/CELL.gds; the pair of string and tree comes last, as it
# reads their GDS.
LAYOUT_CELLS := $(filter $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)),gs_buffer gs_string gs_tree gs_pair)
layout:
	@mkdir -p build/gds
	@for cell in $(LAYOUT_CELLS); do \
	  rm -rf build/layout/$$cell build/gds/$$cell.gds; \
	  mkdir -p build/layout/$$cell; \
	  echo "layout: $$cell"; \
	  ( cd build/layout/$$cell && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    ../../../layout/$$cell.tcl < /dev/null > magic.log 2>&1 ); \
	  test -s build/gds/$$cell.gds || { tail -20 build/layout/$$cell/magic.log; echo "layout: no GDS written for $$cell" >&2; exit 1; }; \
	done

# DATASHEET PLOTS
# The datasheet's curves, outside CI. Each bench runs through signoff sim and its deck
# is run again with lines that write the curve's data; data and runs stay in build/plots.
PLOT_PYTHON := build/plots/venv/bin/python

$(PLOT_PYTHON):
	python3 -m venv build/plots/venv
	build/plots/venv/bin/pip install --quiet matplotlib

plots: netlists layout $(PLOT_PYTHON)
	$(PLOT_PYTHON) doc/plots/datasheet_plots.py

# the datasheet's characteristics table, from the values of the last signoff run
datasheet-table:
	python3 doc/datasheet_table.py build/signoff/gulch_string/spec/values.csv "$(RUN)"

# layout plots for the docs, outside CI: the follower, the tree, and the string and tree
# placed together
PLOT_LAYOUTS := gs_buffer gs_tree gs_pair
plots-layout: layout
	for cell in $(PLOT_LAYOUTS); do \
	  klayout -zz -rd gds=build/gds/$$cell.gds -rd png=doc/plots/$${cell}_layout.png -r doc/plots/layout_plot.py || exit 1; \
	done

# CROSSINGS
# The shortest bench of each block at the crossings of the specification's ranges,
# outside CI. The runs and their figures are left in build/crossings, and the target
# fails when a row is missed there.
CROSSING_BENCHES := tree overlap transfer loop peaking tswitch tedge offset settle sweep atest
CROSSING_JOBS ?= 2
crossings: netlists
	rm -rf build/crossings
	mkdir -p build/crossings
	$(SIGNOFF) sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) -j $(CROSSING_JOBS) \
	  --samples 0 --out build/crossings/runs > build/crossings/summary.txt 2>&1; \
	  status=$$?; cat build/crossings/summary.txt; exit $$status
