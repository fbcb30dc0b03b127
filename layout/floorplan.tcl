# FLOORPLAN OF THE STRING AND THE TREE (um), sourced by layout/gs_string.tcl and layout/gs_tree.tcl
# The two cells share one frame and are placed at the same origin by layout/gs_pair.tcl,
# as the top level will place them: each string row sits above its own 16-leaf subtree.
#
#   y = row r * row_pitch               bottom of row r's tree band (subtree of row r)
#   y = row r * row_pitch + tree_band   the band edge: the row's 16 tap landings
#   y = (row r + 1) * row_pitch         top of row r's string band
#
# Row r = 0 at the bottom holds units 0 to 15 and row 15 units 240 to 255; the dummy rows
# sit where rows -1 and 16 would. Units lie along x, unit pitch apart; position c = 0 to 15
# spans x = c * unit_pitch to (c + 1) * unit_pitch, the dummy units positions -1 and 16.
# Serpentine: even rows run left to right, odd rows right to left, so position c of row r
# holds unit 16r + c (r even) or 16r + 15 - c (r odd), and its tap (the unit's lower end,
# tap 0 being SB) lands at the centre of the position on the band edge. In both kinds of
# row position c then holds leaf gray4(c) of the reflected subtree gray(r): every subtree
# is drawn alike, and an odd row's reversal is the reflected tree's own.
set unit_pitch 10.0     ;# unit position along a row
set row_pitch 32.0      ;# one string row and one subtree band
set tree_band 22.0      ;# height of a row's subtree band, below the row's units

# The row turns run on metal 2 up through the tree bands in two lanes: the string's lanes
# and nothing of the tree's on metal 2 there. Bit lines and tree nodes cross a lane on
# metal 1 or metal 3.
# Left of the left lane lie the string's foot and top switches and their drivers; right of
# the right lane the tree's column of levels 4 to 7, its bit drivers at the foot below
# the frame, and TN at the right edge.
set turn_lane_right [list [expr {17 * $unit_pitch}] [expr {17 * $unit_pitch + 3.0}]]
set turn_lane_left [list [expr {-1 * $unit_pitch - 3.0}] [expr {-1 * $unit_pitch}]]

# tap k: row, position, and its landing on metal 2, drawn alike in both cells
proc tap_row {k} { expr {$k / 16} }
proc tap_position {k} {
    set r [expr {$k / 16}]
    set m [expr {$k % 16}]
    expr {$r % 2 ? 15 - $m : $m}
}
proc tap_landing {k} {
    global unit_pitch row_pitch tree_band
    set x [expr {([tap_position $k] + 0.5) * $unit_pitch}]
    set y [expr {[tap_row $k] * $row_pitch + $tree_band}]
    list [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
}
