# gs_pair: the drawn string and tree placed together, as the top level places them
# (architecture, Step 6; review, R31). Both cells share one frame (layout/floorplan.tcl)
# and sit at one origin: each row's tap landings meet the landings of the subtree below
# it. The pair's ports are labelled in its own top cell over the two cells' port labels;
# VDD and VSS stand in both cells and are joined by the level above.
drc off
snap internal
gds read ../../gds/gs_string.gds
gds read ../../gds/gs_tree.gds

set ports {
    gs_string {VREFH VREFL PD VDD VSS}
    gs_tree {D0 D1 D2 D3 D4 D5 D6 D7 TN VDD VSS}
}

# each port label's box and layer, read in the cell that holds it
set found {}
foreach {cell names} $ports {
    load $cell
    select top cell
    expand
    set layers {}
    select area label
    foreach entry [lindex [what -list] 1] { dict set layers [lindex $entry 0] [lindex $entry 1] }
    select clear
    foreach name $names {
        if {[findlabel $name] ne "" || ![dict exists $layers $name]} {
            puts stderr "gs_pair: no label $name in $cell"
            exit 1
        }
        lappend found $name [box values] [dict get $layers $name]
    }
}

load gs_pair
box values 0 0 0 0
getcell gs_string child 0 0 parent 0 0
getcell gs_tree child 0 0 parent 0 0
set made {}
foreach {name place layer} $found {
    box values {*}$place
    label $name c $layer
    if {$name ni $made} { port make; lappend made $name }
}

select top cell
gds write ../../gds/gs_pair.gds
quit -noprompt
