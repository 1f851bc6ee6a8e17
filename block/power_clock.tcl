#=======================================================================
# power_clock.tcl    PC stripes, stacks, straps and pins
#=======================================================================

lassign [egal::pc::wire $straps [expr {$margin + $column}] [expr {$margin + $width}]] \
    stacks landings topvias
puts "flow: $stacks PC stacks, $landings landings, $topvias TopVia1"
