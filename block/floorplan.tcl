#=======================================================================
# floorplan.tcl    rows, tracks and fixed placement of the block
#=======================================================================

set width  [expr {$sites * $site}]
set top    [expr {$rowcount * $height}]
set die_x  [expr {$width + 2 * $margin}]
set die_y  [expr {$top + 2 * $bottom}]

read_lef [file join $kit sg13g2_tech.lef]
read_lef [file join $kit sg13g2_stdcell.lef]
foreach cell {egal_buf egal_and2 egal_or2 egal_xor2 egal_nand3} {
    read_lef [file join $root lef $cell.lef]
}
read_verilog [file join $root block pe.v]
link_design egal_pe

initialize_floorplan -site CoreSite \
    -die_area  [list 0 0 $die_x $die_y] \
    -core_area [list $margin $bottom [expr {$margin + $width}] [expr {$bottom + $top}]]

set block [ord::get_db_block]
if {[llength [$block getRows]] != $rowcount} {
    fail "expected $rowcount rows, got [llength [$block getRows]]"
}
if {[llength $placement] != $rowcount} {
    fail "the placement lists [llength $placement] rows, the core has $rowcount"
}

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch $site -y_offset 0 -y_pitch 0.42
}

#-----------------------------------------------------------------------
# Bit-slice columns
#-----------------------------------------------------------------------

set mirror {R0 MY MX R180}
set placed {}
foreach slice_index {0 1} {
    set left [expr {$margin + $column + $slice_index * $slice * $site}]
    set index 0
    foreach entries $placement {
        set row    [lindex [$block getRows] $index]
        set orient [$row getOrient]
        set y      [expr {$bottom + $index * $height}]
        set end    0
        foreach {entry offset} $entries {
            set name [string map [list % $slice_index] [lindex [split $entry :] 0]]
            set inst [$block findInst $name]
            if {$inst eq "NULL"} {
                fail "row $index names $name, which is not in the netlist"
            }
            if {$offset < $end} {
                fail "$name at site $offset overlaps the cell before it in row $index"
            }
            set here $orient
            if {[string match *:mirror $entry]} {
                set here [dict get $mirror $orient]
            }
            place_inst -name $name -location [list [expr {$left + $offset * $site}] $y] \
                -orientation $here -status FIRM
            set end [expr {$offset + round([[$inst getMaster] getWidth] \
                / ($site * [$block getDbUnitsPerMicron]))}]
            lappend placed $name
        }
        if {$end > $slice} {
            fail "row $index of slice $slice_index is [expr {$end - $slice}] sites too long"
        }
        incr index
    }
}

set unplaced {}
foreach inst [$block getInsts] {
    if {[$inst getName] ni $placed} {
        lappend unplaced [$inst getName]
    }
}
if {[llength $unplaced] > 0} {
    fail "no place for [join $unplaced {, }]"
}

filler_placement {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}
if {[catch {check_placement -verbose} message]} {
    fail "placement is not legal: $message"
}
