#!/bin/sh
set -eu

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/seq/flow}
# one core: signoff runs other benches beside the flow
cores=1
design=gs_sequencer

# FRESH COPY OUTSIDE THE SOURCE TREE
rm -rf "$work/source" "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work"/sta_*
mkdir -p "$work/source"
cp rtl/gs_sequencer.sv flow/config.mk flow/constraint.sdc flow/seq_sta.tcl flow/seq_report.tcl "$work/source/"
cd "$work"

# STOCK FLOW
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$work/source/config.mk" WORK_HOME="$work" \
  SEQUENCER_SOURCE="$work/source/gs_sequencer.sv" SEQUENCER_SDC="$work/source/constraint.sdc" \
  NUM_CORES="$cores" > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "seq_flow: the stock flow failed" >&2; exit 1; }
echo "seq_flow: stock flow took $(( $(date +%s) - start )) s on $cores cores"

# SIGN-OFF TIMING, ONE CORNER AT A TIME
results="$work/results/sky130hd/$design/base"
for corner in slow fast; do
  variable=$(echo $corner | tr a-z A-Z)_LIB_FILES
  library=$(make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$work/source/config.mk" WORK_HOME="$work" print-$variable \
    | sed -n "s/^$variable: //p")
  test -n "$library" || { echo "seq_flow: no $variable in the flow's configuration" >&2; exit 1; }
  SEQUENCER_LIB="$library" SEQUENCER_ODB="$results/6_final.odb" SEQUENCER_SPEF="$results/6_final.spef" \
  SEQUENCER_SDC="$work/source/constraint.sdc" SEQUENCER_CORNER=$corner \
  SEQUENCER_REPORT="$work/sta_$corner.rpt" \
    openroad -no_init -exit "$work/source/seq_sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { tail -20 "$work/sta_$corner.log"; echo "seq_flow: OpenSTA failed at $corner" >&2; exit 1; }
done

# FIGURES
tclsh "$work/source/seq_report.tcl" "$work/sta_slow.rpt" "$work/sta_fast.rpt" \
  "$work/reports/sky130hd/$design/base/5_route_drc.rpt" "$work/logs/sky130hd/$design/base/5_2_route.log"
