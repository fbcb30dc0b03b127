gulch-string: tree path resistance and leakage at 16 codes
* Rows tree_ron and tree_leak, read at DC: in a transient the currents of the tap
* sources ring at the time step and the path's nodes take some 100 ns to settle to
* a nanoampere. One operating point a code: a transfer-function analysis at TN gives
* the leakage from the point's currents and the path resistance from its input
* resistance, where two .dc sweeps (TN at the tap, then 1 mV above it) solved each
* code twice. The codes are where the 256-code record (tree_record, make
* tree-record) peaks at the five corners (design notes, Tree rows at 16 codes).
.include "../spice/gs_tree.spice"
.include "code_bits.inc"
.include "tree_fixture.inc"

* CODES
* both ends; mid-rail and the major carry; the hump of the path resistance where the
* NMOS hand over to the PMOS, whose peak moves from 147 (ss_cold) by 165 (ss_hot)
* and 199 (tt) to 238 (ff_cold) and 255 (ff_hot), every 4 to 8 codes round the
* narrow ss_cold peak; the top taps, where the off PMOS leak most at the hot corners
.control
compose codes values 0 127 128 136 143 147 151 155 165 175 199 238 247 251 254 255
.endc
.include "tree_measure.inc"
.end
