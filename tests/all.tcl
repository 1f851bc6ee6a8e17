#=======================================================================
# all.tcl    run every tcltest suite of egal
#=======================================================================

package require tcltest
set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch
tcltest::configure -testdir $here -tmpdir $scratch
tcltest::configure {*}$argv
exit [tcltest::runAllTests]
