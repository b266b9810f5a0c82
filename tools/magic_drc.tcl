set cell $env(CELL)
gds read build/gds/$cell.gds
if {[lsearch [cellname list allcells] $cell] < 0} {
    puts "$cell: not found in build/gds/$cell.gds"
    exit 1
}
load $cell
select top cell
if {[box width] == 0 || [box height] == 0} {
    puts "$cell: the cell is empty"
    exit 1
}

# count only once the hierarchy is expanded
expand
drc check
drc catchup
set count [drc list count total]
foreach {rule boxes} [drc listall why] {
    puts "$cell: [llength $boxes] x $rule, first at [lindex $boxes 0]"
}
puts "$cell: $count Magic DRC errors"
if {$count != 0} {
    exit 1
}
quit -noprompt
