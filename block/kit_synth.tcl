#=======================================================================
# kit_synth.tcl    the function in kit cells, by Yosys
#=======================================================================

# Run from the project's root as
#   yosys -c block/kit_synth.tcl
# with PDK_ROOT set; the netlist goes to build/kit/pe_kit.v.

yosys -import

set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
    sg13g2_stdcell_typ_1p20V_25C.lib]
file mkdir build/kit

read_verilog block/pe_function.v
read_liberty -lib $liberty
synth -top egal_pe_kit -flatten
abc -liberty $liberty
opt_clean -purge
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr build/kit/pe_kit.v
