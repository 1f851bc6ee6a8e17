#=======================================================================
# pool.test    parallel ngspice runs
#=======================================================================

package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases pool]
source [file join $root char spice.tcl]

# one run folder a deck
proc runs {names} {
    global cases
    set runs {}
    foreach name $names {
        set folder [makeDirectory pool_[incr ::count]]
        lappend runs [list [file join $cases $name.sp] $folder]
    }
    return $runs
}

test pool-1 {logs come back in the order given} -body {
    set logs [egal::spice::run_all [runs {divider divider divider}] 2]
    list [llength $logs] {*}[lmap log $logs {regexp {v\(middle\) = 9\.0+e-01} $log}]
} -result {3 1 1 1}

test pool-2 {a failed run fails the batch once the others end} -body {
    set runs [runs {divider broken divider}]
    list [catch {egal::spice::run_all $runs 3} message] [string match "1 of 3 runs failed*broken*" $message] \
        [file exists [file join [lindex $runs 2 1] divider.out]]
} -result {1 1 1}

test pool-3 {a run count of zero fails} -body {
    egal::spice::run_all [runs divider] 0
} -returnCodes error -result {run count must be a positive integer, got '0'}

# a command that prints text and exits with status
proc job {text status} {
    list [info nameofexecutable] << "puts {$text}; exit $status"
}

test parallel-1 {every output collected under its run} -body {
    set outputs [egal::spice::run_parallel [dict create one [job first 0] \
        two [job second 0] three [job third 0]] 2]
    lmap name {one two three} {string trim [dict get $outputs $name]}
} -result {first second third}

test parallel-2 {a failing run fails the lot and is named} -body {
    egal::spice::run_parallel [dict create one [job fine 0] two [job broken 3] \
        three [job fine 0]] 1
} -returnCodes error -result {1 of 3 runs failed: run two failed: broken}

test parallel-3 {one progress call a finished run, with the count done and the total} -body {
    set ::calls {}
    egal::spice::run_parallel [dict create one [job first 0] two [job second 0]] 1 \
        [list apply {{name done total} {lappend ::calls [list $name $done $total]}}]
    set ::calls
} -result {{one 1 2} {two 2 2}}

test parallel-4 {a failed run makes no progress call} -body {
    set ::calls {}
    catch {egal::spice::run_parallel [dict create one [job broken 3]] 1 \
        [list apply {{name done total} {lappend ::calls $name}}]}
    set ::calls
} -result {}

test kept-1 {a rerun prints one line with its name, a kept run none} -body {
    set folder [makeDirectory kept_run]
    set deck [file join $folder divider.sp]
    set text [egal::spice::read_text [file join $cases divider.sp] deck]
    set first [egal::spice::run_kept [list [list "divider one" $deck $text $folder 0]] 1 test]
    set second [egal::spice::run_kept [list [list "divider one" $deck $text $folder 0]] 1 test]
    set third [egal::spice::run_kept [list [list "divider one" $deck $text $folder 1]] 1 test]
    list [lindex $first 1] [lindex $second 1] [lindex $third 1] \
        [regexp {v\(middle\) = 9\.0+e-01} [lindex $second 0 0]]
} -result {0 1 0 1}

# A stand-in ngspice on PATH sleeps for the seconds on its deck's first
# line and then writes the log's last line.
proc sleeper {} {
    set folder [makeDirectory fake_ngspice]
    set path [file join $folder ngspice]
    set handle [open $path w]
    puts $handle "#!/bin/sh\nsleep \"\$(head -n 1 \"\$2\")\"\necho bench done"
    close $handle
    file attributes $path -permissions 0755
    return $folder
}

test parallel-5 {a run is done when ngspice ends, so short runs finish first beside a long one} -setup {
    set saved $::env(PATH)
    set ::env(PATH) "[sleeper]:$saved"
} -body {
    set jobs [dict create]
    foreach {name delay} {long 1.5 short1 0.1 short2 0.1} {
        set folder [makeDirectory sleep_$name]
        set handle [open [file join $folder deck.sp] w]
        puts $handle $delay
        close $handle
        dict set jobs $name [egal::spice::command $folder deck.sp deck.log]
    }
    set ::calls {}
    egal::spice::run_parallel $jobs 2 [list apply {{name done total} {lappend ::calls $name}}]
    set ::calls
} -cleanup {
    set ::env(PATH) $saved
} -result {short1 short2 long}

test pool-4 {the core count is a positive integer} -body {
    expr {[egal::spice::cores] >= 1}
} -result 1

cleanupTests
