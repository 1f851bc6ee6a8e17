#=======================================================================
# spiceinit.test    ngspice start-up keeps one thread
#=======================================================================

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

#-----------------------------------------------------------------------
# Helpers
#-----------------------------------------------------------------------

# run the probe deck in a fresh folder with the given start-up file
proc run_probe {spiceinit} {
    global root
    set folder [makeDirectory probe_[clock clicks]]
    if {$spiceinit ne ""} {
        file copy $spiceinit [file join $folder .spiceinit]
    }
    file copy [file join $root tests cases thread_probe.sp] $folder
    set status [catch {exec sh -c "cd '$folder' && ngspice -b thread_probe.sp 2>&1"} output]
    file delete -force $folder
    return [list $status $output]
}

# the thread count that ngspice printed; anything else is an error
proc thread_count {output} {
    set found [regexp -all -inline -line {^threads = (\S*)\s*$} $output]
    if {[llength $found] != 2} {
        error "no single 'threads = N' line in the ngspice output"
    }
    set value [lindex $found 1]
    if {![string is integer -strict $value]} {
        error "thread count '$value' is not a number"
    }
    return $value
}

#-----------------------------------------------------------------------
# Tests
#-----------------------------------------------------------------------

test spiceinit-1 {project start-up runs ngspice on one thread} -body {
    lassign [run_probe [file join $root .spiceinit]] status output
    if {$status} {
        error "ngspice failed: $output"
    }
    if {![regexp {i\(vdrain\) = -?[0-9.]+e-0[0-9]} $output]} {
        error "probe deck did not simulate: $output"
    }
    thread_count $output
} -result 1

test spiceinit-2 {a start-up without the line is told apart} -body {
    set plain [makeFile [string map [list "set num_threads=1" "*"] \
        [read [set handle [open [file join $root .spiceinit]]]][close $handle]] plain.spiceinit]
    lassign [run_probe $plain] status output
    set result [catch {thread_count $output} message]
    expr {$result || [thread_count $output] != 1}
} -result 1

test spiceinit-3 {garbled output is refused} -body {
    list [catch {thread_count "threads = two"} a] $a \
         [catch {thread_count ""} b] $b
} -result {1 {thread count 'two' is not a number} 1 {no single 'threads = N' line in the ngspice output}}

cleanupTests
