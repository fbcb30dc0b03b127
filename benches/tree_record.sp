gulch-string: tree path resistance and leakage at all 256 codes
* The record of the tree bench's figures over every code, outside CI (make
* tree-record): the tree bench reads 16 of these codes, chosen where this record
* peaks at each corner (design notes, Tree rows at 16 codes). Same fixture and
* measurement; each code's figures are echoed on a line of their own.
.include "../spice/gs_tree.spice"
.include "code_bits.inc"
.include "tree_fixture.inc"

* CODES
.control
let codes = vector(256)
.endc
.include "tree_measure.inc"
.end
