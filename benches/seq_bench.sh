#!/bin/sh
set -u

root=$(pwd)
source=${1:-$root/rtl/gs_sequencer.sv}
work=${SIGNOFF_DIR:-$root/build/seq/bench}
tau_ns=1800

mkdir -p "$work"
cd "$work" || exit 1
rm -f seq_tb.vvp seq_reset_tb.vvp seq_tb.log seq_reset_tb.log

fail() {
    echo "seq_bench: $1" >&2
    exit 1
}

# COMPILE
test -f "$source" || fail "no sequencer source at $source"
iverilog -g2012 -Wall -Pseq_tb.TAU_NS=$tau_ns -s seq_tb -o seq_tb.vvp "$source" "$root/benches/seq_tb.sv" \
    || fail "seq_tb does not compile"
iverilog -g2012 -Wall -s seq_reset_tb -o seq_reset_tb.vvp "$source" "$root/benches/seq_reset_tb.sv" \
    || fail "seq_reset_tb does not compile"

# SIMULATE
vvp -n seq_tb.vvp > seq_tb.log 2>&1 || { tail -20 seq_tb.log; fail "seq_tb stopped"; }
vvp -n seq_reset_tb.vvp > seq_reset_tb.log 2>&1 || { tail -20 seq_reset_tb.log; fail "seq_reset_tb stopped"; }
grep '^FAIL\|^unknown output' seq_tb.log seq_reset_tb.log | head -40

# FIGURES
# A bench that did not reach its last line, or checked less than it should, prints no figure.
summary=$(grep '^seq_tb end: ' seq_tb.log) || fail "seq_tb did not finish"
set -- $(echo "$summary" | sed -n 's/^seq_tb end: tau \([0-9]*\) ns, \([0-9]*\) phases, \([0-9]*\) checks, \([0-9]*\) failed$/\1 \2 \3 \4/p')
test $# -eq 4 || fail "unreadable line: $summary"
tau_read=$1 phases=$2 checks=$3 failed=$4
test "$tau_read" -eq "$tau_ns" || fail "seq_tb ran at tau $tau_read ns, not $tau_ns ns"
test "$phases" -eq 4 || fail "seq_tb ran $phases of 4 phases"
test "$checks" -ge 20000 || fail "seq_tb made only $checks checks"

summary=$(grep '^seq_reset_tb end: ' seq_reset_tb.log) || fail "seq_reset_tb did not finish"
set -- $(echo "$summary" | sed -n 's/^seq_reset_tb end: \([0-9]*\) samples, \([0-9]*\) unknown, \([0-9]*\) reset values wrong, \([0-9]*\) STROBEs$/\1 \2 \3 \4/p')
test $# -eq 4 || fail "unreadable line: $summary"
samples=$1 unknown=$2 wrong=$3 strobes=$4
test "$samples" -ge 2000 || fail "seq_reset_tb took only $samples samples"

grep '^seq_tb ATEST: ' seq_tb.log
echo "seq_bench: $checks checks in seq_tb at tau $tau_ns ns, $samples samples and $strobes STROBEs in seq_reset_tb"
echo "failures = $((failed + wrong))"
echo "unknown_outputs = $unknown"
