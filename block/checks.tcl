#=======================================================================
# checks.tcl    results and own checks of the routed block
#=======================================================================

write_db  [file join $output pe.odb]
write_def [file join $output pe.def]

#-----------------------------------------------------------------------
# Signal wires
#-----------------------------------------------------------------------

# length, vias and layers of every signal net, from its decoded wire
set decoder  [odb::dbWireDecoder]
set length   0
set vias     0
set nets     0
set unrouted {}
set layers   [dict create]
foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    incr nets
    set wire [$net getWire]
    if {$wire eq "NULL"} {
        lappend unrouted [$net getName]
        continue
    }
    set operations {}
    set used {}
    $decoder begin $wire
    while {[set code [$decoder next]] != 12} {
        if {$code == 4 || $code == 5} {
            lappend operations [list $code {*}[$decoder getPoint]]
        } else {
            lappend operations [list $code]
        }
        if {$code in {0 1 2 3 8}} {
            lappend used [[$decoder getLayer] getName]
        } elseif {$code in {6 7}} {
            set cut [expr {$code == 7 ? [$decoder getTechVia] : [$decoder getVia]}]
            lappend used [[$cut getBottomLayer] getName] [[$cut getTopLayer] getName]
        }
    }
    dict set layers [$net getName] [lsort -unique $used]
    lassign [egal::route::tally $operations] net_length net_vias
    incr length $net_length
    incr vias   $net_vias
}
set length [expr {$length / double([$block getDbUnitsPerMicron])}]

#-----------------------------------------------------------------------
# PC shapes
#-----------------------------------------------------------------------

set shapes {}
foreach name {PC0 PC1 PC2 PC3} {
    set net [$block findNet $name]
    foreach wire [$net getSWires] {
        foreach box [$wire getWires] {
            if {[$box isVia]} {
                continue
            }
            lappend shapes [list $name [[$box getTechLayer] getName] \
                [expr {[$box getDX] / double([$block getDbUnitsPerMicron])}] \
                [expr {[$box getDY] / double([$block getDbUnitsPerMicron])}]]
        }
    }
}

#-----------------------------------------------------------------------
# Figures
#-----------------------------------------------------------------------

# The router's own per-net lengths and the vias written to the DEF must
# agree with the decoded ones.
set lengths [file join $output wire_length.csv]
report_wire_length -net * -detailed_route -file $lengths
lassign [egal::route::report_length $lengths] reported reported_nets
set written [egal::route::def_vias [file join $output pe.def]]
set violations [egal::route::violations $report]

set figures [dict create \
    die_um        [format "%.2f %.2f" $die_x $die_y] \
    nets          $nets \
    unrouted      [llength $unrouted] \
    wirelength_um [format %.2f $length] \
    reported_um   [format %.2f $reported] \
    reported_nets $reported_nets \
    vias          $vias \
    def_vias      $written \
    violations    $violations \
    pc_stacks     $stacks \
    pc_landings   $landings \
    pc_topvias    $topvias]

set channel [open [file join $output route.txt] w]
dict for {key value} $figures {
    puts $channel [format "%-14s %s" $key $value]
}
close $channel
puts "flow: [dict get $figures wirelength_um] um of wire, $vias vias,\
      $violations violations, [llength $unrouted] unrouted of $nets nets"

set problems [egal::route::problems $figures]
if {[llength $unrouted] > 0} {
    lappend problems "unrouted: [join $unrouted {, }]"
}
lappend problems {*}[egal::route::layer_problems $layers [split $signal_layers -]]
lappend problems {*}[egal::route::pc_problems $shapes]
if {[llength $problems] > 0} {
    fail [join $problems "; "]
}
