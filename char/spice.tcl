#=======================================================================
# spice.tcl    ngspice batch runs and measure parsing
#=======================================================================

namespace eval egal::spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

#-----------------------------------------------------------------------
# Numbers
#-----------------------------------------------------------------------

# plain decimal or exponent form; Tcl's own test would let nan and inf in
proc egal::spice::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# SPICE value with an optional scale suffix, as a double
proc egal::spice::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $lower -> mantissa suffix]} {
        error "value '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scale $suffix]}]
}

#-----------------------------------------------------------------------
# Netlists
#-----------------------------------------------------------------------

# whole text of an input file, which must exist
proc egal::spice::read_text {path what} {
    if {![file isfile $path]} {
        error "$path: no such $what"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# netlist text with continuation lines joined
proc egal::spice::read_netlist {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "netlist '$path' cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    return $text
}

# lines of one subcircuit, its .subckt line first
proc egal::spice::subcircuit {text cell} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && $name eq $cell} {
                set inside 1
                lappend lines $line
            }
            continue
        }
        lappend lines $line
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            return $lines
        }
    }
    if {$inside} {
        error "subcircuit '$cell' has no .ends"
    }
    error "no subcircuit '$cell'"
}

#-----------------------------------------------------------------------
# Measures from a log
#-----------------------------------------------------------------------

# Returns name -> value for every expected name. A name that is missing,
# repeated or not followed by a number is an error, and so is a failed
# measure anywhere in the log.
proc egal::spice::measures {text names} {
    set wanted [dict create]
    foreach name $names {
        dict set wanted [string tolower $name] 1
    }
    set found [dict create]
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {[regexp -nocase {^(?:error|.*measure.*failed|.*meas.*failed)} $trimmed]} {
            error "ngspice reported: $trimmed"
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $trimmed -> name value]} {
            continue
        }
        set key [string tolower $name]
        if {![dict exists $wanted $key]} {
            continue
        }
        if {[dict exists $found $key]} {
            error "measure '$name' is printed twice"
        }
        if {![is_number $value]} {
            error "measure '$name' is not a number: '$value'"
        }
        dict set found $key $value
    }
    set result [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "measure '$name' is missing from the ngspice log"
        }
        dict set result $name [dict get $found $key]
    }
    return $result
}

#-----------------------------------------------------------------------
# Model header
#-----------------------------------------------------------------------

# Kit models of one corner. With a seed, the corner's mismatch section is
# read; the seed must come ahead of the .lib line for the draw to repeat.
proc egal::spice::header_text {process temp vdd {seed ""}} {
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    if {$process ni {tt ss ff sf fs}} {
        error "unknown process corner '$process', expected one of tt ss ff sf fs"
    }
    set section mos_$process
    set lines [list "* $process $temp C"]
    if {$seed ne ""} {
        if {![string is integer -strict $seed] || $seed < 1} {
            error "mismatch seed must be a positive integer, got '$seed'"
        }
        set section mos_${process}_mismatch
        lappend lines "* mismatch, seed $seed" ".options seed=$seed"
    }
    lappend lines ".lib [file join $models cornerMOSlv.lib] $section" ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]\n
}

# the same, for a standalone run, written into folder
proc egal::spice::header {process temp vdd folder {seed ""}} {
    set path [file join $folder header.spice]
    update $path [header_text $process $temp $vdd $seed]
    return $path
}

#-----------------------------------------------------------------------
# Batch runs
#-----------------------------------------------------------------------

# The deck's copy in its run folder, beside the project's start-up file
# so that the kit's models load and ngspice keeps to one thread. Returns
# the deck's and the log's names in the folder.
proc egal::spice::prepare {deck folder} {
    variable root
    file mkdir $folder
    file copy -force [file join $root .spiceinit] [file join $folder .spiceinit]
    set path [file join $folder [file tail $deck]]
    if {[file normalize $deck] ne [file normalize $path]} {
        file copy -force $deck $path
    }
    return [list [file tail $path] [file rootname [file tail $deck]].out]
}

# The shell stays until ngspice ends, holding the pipe that a pool reads,
# so the pool sees the end of a run when it ends and not when it starts.
proc egal::spice::command {folder deck log} {
    return [list sh -c {cd "$1" && ngspice -b "$2" > "$3" 2>&1} sh $folder $deck $log]
}

# the log of a run that ngspice ended, which must reach the deck's end
proc egal::spice::finished {folder deck log} {
    set path [file join $folder $log]
    if {![file isfile $path]} {
        error "ngspice left no log in $folder"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![string match "*bench done*" $text]} {
        error "ngspice stopped before the end of [file join $folder $deck] (see $path)"
    }
    return $text
}

# Run one deck in its folder. Returns the log.
proc egal::spice::run {deck folder} {
    lassign [prepare $deck $folder] name log
    if {[catch {exec {*}[command $folder $name $log]} message]} {
        error "ngspice failed on [file join $folder $name] (see [file join $folder $log]): [string trim $message]"
    }
    return [finished $folder $name $log]
}

# Run decks given as {deck folder} pairs, at most count at a time.
# Returns the logs in the order given.
proc egal::spice::run_all {runs count {progress {}}} {
    set jobs [dict create]
    set names [dict create]
    foreach run $runs {
        lassign $run deck folder
        if {[dict exists $names $folder]} {
            error "two runs share the folder $folder"
        }
        lassign [prepare $deck $folder] name log
        dict set jobs [file join $folder $name] [command $folder $name $log]
        dict set names $folder [list $name $log]
    }
    run_parallel $jobs $count $progress
    return [lmap run $runs {finished [lindex $run 1] {*}[dict get $names [lindex $run 1]]}]
}

# write only a changed file; returns 1 when it was written
proc egal::spice::update {path text} {
    if {[file isfile $path]} {
        set handle [open $path]
        set old [read $handle]
        close $handle
        if {$old eq $text} {
            return 0
        }
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return 1
}

# A run whose deck is unchanged, with changed unset and a log that
# reached the deck's end, keeps its log.
proc egal::spice::run_kept {runs jobs {label ""}} {
    set pending {}
    set names [dict create]
    set kept 0
    foreach run $runs {
        lassign $run name deck text folder changed
        file mkdir $folder
        set log [file join $folder [file rootname [file tail $deck]].out]
        if {![update $deck $text] && !$changed && [file isfile $log]
                && ![catch {finished $folder [file tail $deck] [file tail $log]}]} {
            incr kept
            continue
        }
        file delete $log
        lappend pending [list $deck $folder]
        dict set names [file join $folder [file tail $deck]] $name
    }
    set progress {}
    if {$label ne ""} {
        set progress [list egal::spice::Progress $label $names]
    }
    if {[llength $pending] > 0} {
        run_all $pending $jobs $progress
    }
    set logs [lmap run $runs {
        lassign $run name deck text folder
        finished $folder [file tail $deck] [file rootname [file tail $deck]].out
    }]
    return [list $logs $kept]
}

proc egal::spice::Progress {label names job done total} {
    puts "$label: [dict get $names $job], $done of $total"
    flush stdout
}

#-----------------------------------------------------------------------
# Parallel commands
#-----------------------------------------------------------------------

# cores of this machine, by count
proc egal::spice::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "nproc did not give the number of cores"
    }
    return $count
}

# Runs every job (name -> command list), at most limit at a time.
# Returns name -> output. Once a job fails no new one starts, and the
# error names every failed job after the running ones have ended.
proc egal::spice::run_parallel {jobs limit {progress {}}} {
    variable Pool
    variable Outputs
    if {![string is integer -strict $limit] || $limit < 1} {
        error "run count must be a positive integer, got '$limit'"
    }
    set Pool [dict create waiting $jobs limit $limit running 0 failures {} finished 0 \
        done 0 total [dict size $jobs] progress $progress]
    array unset Outputs
    Launch
    while {![dict get $Pool finished]} {
        vwait egal::spice::Pool
    }
    set failures [dict get $Pool failures]
    if {[llength $failures]} {
        error "[llength $failures] of [dict size $jobs] runs failed: [join $failures {; }]"
    }
    set outputs [dict create]
    foreach name [dict keys $jobs] {
        dict set outputs $name $Outputs($name)
    }
    return $outputs
}

proc egal::spice::Launch {} {
    variable Pool
    variable Outputs
    while {[dict get $Pool running] < [dict get $Pool limit]
           && [dict size [dict get $Pool waiting]] > 0
           && [llength [dict get $Pool failures]] == 0} {
        set name [lindex [dict keys [dict get $Pool waiting]] 0]
        set command [dict get $Pool waiting $name]
        dict unset Pool waiting $name
        if {[catch {open |[concat $command [list 2>@1]] r} handle]} {
            dict lappend Pool failures "run $name did not start: $handle"
            continue
        }
        fconfigure $handle -blocking 0
        set Outputs($name) ""
        dict incr Pool running
        fileevent $handle readable [list egal::spice::Collect $name $handle]
    }
    if {[dict get $Pool running] == 0} {
        dict set Pool finished 1
    }
}

proc egal::spice::Collect {name handle} {
    variable Pool
    variable Outputs
    append Outputs($name) [read $handle]
    if {![eof $handle]} {
        return
    }

    # blocking, so that close reports the exit status
    fconfigure $handle -blocking 1
    if {[catch {close $handle} message]} {
        set lines [split [string trim $Outputs($name)] \n]
        dict lappend Pool failures "run $name failed: [join [lrange $lines end-2 end] { | }]"
    } else {
        dict incr Pool done
        if {[llength [dict get $Pool progress]]} {
            {*}[dict get $Pool progress] $name [dict get $Pool done] [dict get $Pool total]
        }
    }
    dict incr Pool running -1
    Launch
}
