#=======================================================================
# flow.tcl    place and route the processing element in OpenROAD
#=======================================================================

# Run from the project's root as
#   openroad -exit -no_init block/flow.tcl
# with PDK_ROOT set; results go to build/block/.

set root   [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build block]
set kit    [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef]
file mkdir $output

proc fail {message} {
    puts stderr "flow.tcl: $message"
    exit 1
}

source [file join $root block pc_wiring.tcl]
source [file join $root block route.tcl]
source [file join $root block settings.tcl]

foreach step {floorplan supplies power_clock routing checks} {
    source [file join $root block $step.tcl]
}
