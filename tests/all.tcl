#=======================================================================
# all.tcl    run every tcltest suite of egal
#=======================================================================

package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]]
tcltest::configure {*}$argv
exit [tcltest::runAllTests]
