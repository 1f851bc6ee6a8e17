#=======================================================================
# missing_device.test    held values of the missing-device fault
#=======================================================================

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char bench.tcl]

#-----------------------------------------------------------------------
# Patched copy
#-----------------------------------------------------------------------

# The patch goes into a copy of the sources, which is then built and
# extracted there. Its energy rows are signoff's [[fault]] entry; this
# file only looks at the values held in hold.
set copy [makeDirectory missing_device]
foreach item {.spiceinit Makefile cells layout char signoff lef} {
    file copy -force [file join $root $item] $copy
}
set patch [file join $root tests faults missing_duplicate_device.patch]
set built [catch {
    exec patch --batch --silent -p1 -d $copy -i $patch
    exec make --no-print-directory -C $copy build/gds/egal_and2.gds build/gds/egal_buf.gds
    exec sh -c {cd "$1" && signoff extract signoff/egal.toml egal_and2 egal_buf} sh $copy
} message]

# hold samples of one bench run on the patched cell
proc hold_errors {frequency} {
    global copy
    set folder [file join $copy run_$frequency]
    exec tclsh [file join $copy char energy.tcl] egal_and2 -freq $frequency -dir $folder \
        -netlist [file join $copy build extracted egal_and2.spice]
    set handle [open [file join $folder energies.txt]]
    set rows [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    set hold {}
    set idle {}
    foreach row $rows {
        lassign $row cycle from to energy y_idle y_n_idle y_hold y_n_hold y_exp y_n_exp
        lappend hold [list $y_hold $y_exp] [list $y_n_hold $y_n_exp]
        lappend idle [list $y_idle 0] [list $y_n_idle 0]
    }
    list [llength $rows] [egal::figures::output_errors $hold 1.2] \
        [expr {[egal::figures::output_errors $idle 1.2] > 0}]
}

#-----------------------------------------------------------------------
# Cases
#-----------------------------------------------------------------------

test patch-1 {the patch says that it is a deliberate test bug} -body {
    set handle [open $patch]
    set first [gets $handle]
    close $handle
    string match "Deliberate test bug:*" $first
} -result 1

test patch-2 {the patched copy builds and extracts} -body {
    list $built [expr {$built ? $message : ""}]
} -result {0 {}}

# Y is left partly charged at the end of idle after 3 to 1, yet the latch
# still resolves to the right value at 1 and 10 MHz.
test hold-1 {held values stay correct at 1 MHz} -body {
    hold_errors 1
} -result {16 0 1}

test hold-2 {held values stay correct at 10 MHz} -body {
    hold_errors 10
} -result {16 0 1}

cleanupTests
