#=======================================================================
# routing.tcl    signal pins, global and detailed routing
#=======================================================================

# Vertical pins on Metal4 at the top and bottom edges, over the slices
# only, clear of the supply column and of the PC straps in the margins.
set low  [expr {int(ceil($margin + $column))}]
set high [expr {int(floor($margin + $width))}]
set die  [expr {int(ceil($die_x))}]
place_pins -hor_layers Metal3 -ver_layers Metal4 \
    -exclude left:* -exclude right:* \
    -exclude bottom:0-$low -exclude top:0-$low \
    -exclude bottom:$high-$die -exclude top:$high-$die

set_routing_layers -signal $signal_layers
global_route
set_thread_count $threads
set report [file join $output drc.rpt]
file delete $report
detailed_route -output_drc $report -verbose 0
