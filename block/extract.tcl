#=======================================================================
# extract.tcl    Magic extraction of the routed processing element
#=======================================================================

# Run from the project's root as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc block/extract.tcl [GDS DEF NETLIST]

set root [file dirname [file dirname [file normalize [info script]]]]
set top  egal_pe

# Magic's quit always returns 0, so failures leave through exit
proc fail {message} {
    puts stderr "extract.tcl: $message"
    exit 1
}

#-----------------------------------------------------------------------
# Arguments
#-----------------------------------------------------------------------

set args [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end]
if {[llength $args] == 0} {
    set args [list [file join $root build block pe.gds] [file join $root build block pe.def] \
        [file join $root build block pe.spice]]
}
if {[llength $args] != 3} {
    fail "expected GDS DEF NETLIST, got '$args'"
}
lassign [lmap path $args {file normalize $path}] gds def netlist
foreach path [list $gds $def] {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
}

#-----------------------------------------------------------------------
# Label points from the DEF
#-----------------------------------------------------------------------

# A point inside the first piece of a net's routing: the middle of its
# first segment, the centre of a via or of a patch. Returns
# {layer x y} in database units, or {} for a net with no routing.
proc route_point {entry} {
    set word {(?:\d+|\*)}
    if {![regexp {\+\s*ROUTED\s+(Metal\d)\s+(?:\d+\s+)?(.*)} $entry -> layer rest]} {
        return {}
    }
    set point "\\(\\s*($word)\\s+($word)(?:\\s+\\d+)?\\s*\\)"
    if {![regexp "^$point\\s*(.*)" $rest -> x y after]} {
        error "no first point in '[string range $rest 0 60]'"
    }
    if {$x eq "*" || $y eq "*"} {
        error "first point repeats an earlier coordinate"
    }
    if {[regexp "^$point" $after -> x2 y2]} {
        set x2 [expr {$x2 eq "*" ? $x : $x2}]
        set y2 [expr {$y2 eq "*" ? $y : $y2}]
        return [list $layer [expr {($x + $x2) / 2}] [expr {($y + $y2) / 2}]]
    }
    if {[regexp {^RECT\s*\(\s*(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*\)} $after -> x1 y1 x2 y2]} {
        return [list $layer [expr {$x + ($x1 + $x2) / 2}] [expr {$y + ($y1 + $y2) / 2}]]
    }
    if {[regexp {^[A-Za-z]\S*} $after]} {
        return [list $layer $x $y]
    }
    error "first piece is neither a segment, a via nor a patch: '[string range $rest 0 60]'"
}

# {net layer x y} for every routed net; a net without routing must be
# a block pin, whose label the GDS already holds
proc label_points {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {\nUNITS DISTANCE MICRONS (\d+) ;} $text -> units]} {
        error "$path: no UNITS DISTANCE MICRONS"
    }
    if {![regexp {\nNETS (\d+) ;(.*?)\nEND NETS} $text -> count body]} {
        error "$path: no NETS section"
    }
    set points {}
    set entries [regexp -all -inline {\n\s*-\s[^;]*;} $body]
    if {[llength $entries] != $count} {
        error "$path: NETS declares $count nets, lists [llength $entries]"
    }
    foreach entry $entries {
        regexp {^\s*-\s+(\S+)} $entry -> name
        if {[catch {route_point $entry} point]} {
            error "$path: net $name: $point"
        }
        if {[llength $point] == 0} {
            if {![regexp "\\(\\s*PIN\\s+[string map {[ \\[ ] \\]} $name]\\s*\\)" $entry]} {
                error "$path: net $name has neither routing nor a block pin"
            }
            continue
        }
        lassign $point layer x y
        lappend points [list $name $layer [expr {double($x) / $units}] [expr {double($y) / $units}]]
    }
    return $points
}

if {[catch {label_points $def} points]} {
    fail $points
}

#-----------------------------------------------------------------------
# Read, label and extract
#-----------------------------------------------------------------------

# .ext files of every cell land in a folder of their own
set folder [file join [file dirname $netlist] extract]
file delete -force $folder
file mkdir $folder
cd $folder

crashbackups stop
drc off
gds read $gds
if {[lsearch -exact [cellname list top] $top] < 0} {
    fail "$gds: no top cell $top"
}
load $top
select top cell
edit

# Each label sits on the net's own wire in the top cell, so Magic names
# the net after the DEF and not after a pin label inside a cell.
foreach point $points {
    lassign $point name layer x y
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c [string tolower $layer]
}
puts "extract.tcl: [llength $points] net labels"

if {[catch {
    extract do local
    extract do aliases
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $netlist.partial
} message]} {
    file delete -force $netlist.partial
    fail "extraction: $message"
}
if {![file isfile $netlist.partial]} {
    fail "ext2spice wrote no netlist"
}

# net names check: every labelled net must name a node
set handle [open $netlist.partial]
set text [read $handle]
close $handle
set missing {}
foreach point $points {
    set name [lindex $point 0]
    if {![regexp "(?:^|\[ \\n\])[string map {[ \\[ ] \\]} $name](?:\[ \\n\]|$)" $text]} {
        lappend missing $name
    }
}
if {[llength $missing] > 0} {
    file delete -force $netlist.partial
    fail "[llength $missing] labelled nets name no node: [lrange $missing 0 9]"
}

set devices [regexp -all -line {^X} $text]
set capacitors [regexp -all -line {^C} $text]
file rename -force $netlist.partial $netlist
puts "extract.tcl: $netlist: $devices devices, $capacitors capacitors"
exit 0
