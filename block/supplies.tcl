#=======================================================================
# supplies.tcl    VDD and VSS rails and straps
#=======================================================================

# Both straps lie in the column at the left of the rows, which holds only
# fill cells, so no via stack lands next to an output line of an egal cell.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 0.80 -spacing 0.80 -offset 0.40 \
    -pitch [expr {$width / 2}] -number_of_straps 1 -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen
