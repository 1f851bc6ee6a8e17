#=======================================================================
# crosscheck.test    Magic rail capacitance against an OpenRCX SPEF
#=======================================================================

package require tcltest
namespace import tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases crosscheck]
set script [file join $root char crosscheck.tcl]
source $script

proc femto {farads} {
    format %.4f [expr {$farads * 1e15}]
}

proc options {args} {
    global cases
    dict merge [dict create flat [file join $cases tiny.spice] verilog [file join $cases tiny.v] \
        cells [file join $cases cells] spef [file join $cases tiny.spef]] $args
}

proc fixture {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# the SPEF fixture with one piece of text replaced, as a scratch file
proc spef_with {from to name} {
    set text [fixture tiny.spef]
    if {[string first $from $text] < 0} {
        error "'$from' is not in the fixture"
    }
    makeFile [string map [list $from $to] $text] $name
}

# a pair of two rails x and y, Magic's and OpenRCX's values in fF
proc pair {magic_x magic_y} {
    dict create true x complement y driver x_x cell egal_buf \
        magic [dict create x [expr {$magic_x * 1e-15}] y [expr {$magic_y * 1e-15}]]
}

proc spef_nets {rcx_x rcx_y} {
    dict create x [dict create total [expr {$rcx_x * 1e-15}] couplings 0] \
        y [dict create total [expr {$rcx_y * 1e-15}] couplings 0]
}

proc misses {magic_x magic_y rcx_x rcx_y} {
    dict get [egal::crosscheck::judge [pair $magic_x $magic_y] [spef_nets $rcx_x $rcx_y]] misses
}

# run the script on the fixtures; returns exit status and output
proc run {args} {
    global script
    set report [file join [temporaryDirectory] crosscheck.txt]
    set options [concat {*}[lmap {key value} [options {*}$args] {list -$key $value}]]
    set status 0
    if {[catch {exec tclsh $script {*}$options -report $report} output details]} {
        set code [dict get $details -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "none"}]
    }
    regsub {\n?child process exited abnormally$} $output "" output
    list $status $output $report
}

#-----------------------------------------------------------------------
# Readers
#-----------------------------------------------------------------------

test spef-1 {totals through the name map, in fF} -body {
    set nets [egal::crosscheck::read_spef [file join $cases tiny.spef]]
    lmap net {p p_n q q_n r r_n s s_n PC3 a} {femto [dict get $nets $net total]}
} -result {3.3000 0.9000 1.3000 2.6000 2.0000 2.0000 1.0000 1.9000 0.9000 0.5000}

test spef-2 {couplings counted per net} -body {
    set nets [egal::crosscheck::read_spef [file join $cases tiny.spef]]
    lmap net {p p_n r r_n s PC3} {dict get $nets $net couplings}
} -result {1 1 0 1 0 1}

test spef-3 {a unit of 1 PF scales by a thousand} -body {
    set nets [egal::crosscheck::read_spef [spef_with "*C_UNIT 1 FF" "*C_UNIT 1 PF" pf.spef]]
    femto [dict get $nets p total]
} -result 3300.0000

test spef-4 {a plain net name needs no name map} -body {
    set nets [egal::crosscheck::read_spef [spef_with "*D_NET *10 0.5" "*D_NET a_plain 0.5" plain.spef]]
    femto [dict get $nets a_plain total]
} -result 0.5000

# p, p_n, q, q_n, r, r_n, s, s_n as summed in tiny.spice
test magic-1 {routing parts, the total less each cell pin's own wiring} -body {
    set found {}
    foreach pair [egal::crosscheck::magic_rails {*}[dict values [dict remove [options] spef]]] {
        foreach rail [list [dict get $pair true] [dict get $pair complement]] {
            lappend found $rail [femto [dict get $pair magic $rail]]
        }
    }
    set found
} -result {p 3.0000 p_n 1.0000 q 1.2000 q_n 2.8000 r 2.2000 r_n 1.8000 s 1.0000 s_n 1.7500}

#-----------------------------------------------------------------------
# Pick
#-----------------------------------------------------------------------

# shares of the mean: p +1.0, q -0.8, r +0.2, s -0.545
test pick-1 {the three most unequal pairs, either rail the larger} -body {
    set pairs [egal::crosscheck::magic_rails {*}[dict values [dict remove [options] spef]]]
    lmap pair [egal::crosscheck::pick $pairs 3] {dict get $pair true}
} -result {p q s}

test pick-2 {the same pick from the pairs given in reverse} -body {
    set pairs [egal::crosscheck::magic_rails {*}[dict values [dict remove [options] spef]]]
    lmap pair [egal::crosscheck::pick [lreverse $pairs] 3] {dict get $pair true}
} -result {p q s}

test pick-3 {a larger complement ranks by the size of its share} -body {
    set pairs [list [dict merge [pair 1 3] {true a complement a_n magic {a 1e-15 a_n 3e-15}}] \
        [dict merge [pair 3 2] {true b complement b_n magic {b 3e-15 b_n 2e-15}}]]
    list [lmap pair [egal::crosscheck::pick $pairs 1] {dict get $pair true}] \
        [lmap pair [egal::crosscheck::pick [lreverse $pairs] 1] {dict get $pair true}]
} -result {a a}

test pick-4 {a tie keeps the order given} -body {
    set pairs [list [dict merge [pair 1 2] {true a complement a_n magic {a 1e-15 a_n 2e-15}}] \
        [dict merge [pair 2 1] {true b complement b_n magic {b 2e-15 b_n 1e-15}}]]
    list [lmap pair [egal::crosscheck::pick $pairs 1] {dict get $pair true}] \
        [lmap pair [egal::crosscheck::pick [lreverse $pairs] 1] {dict get $pair true}]
} -result {a b}

test pick-5 {fewer pairs than the check needs fails} -body {
    egal::crosscheck::pick [list [pair 1 2] [pair 2 1]] 3
} -returnCodes error -result {2 output pairs, 3 needed}

#-----------------------------------------------------------------------
# Tolerance
#-----------------------------------------------------------------------

# Magic x 1, y 2 fF: the pair's share stays within half of -0.667 for
# every x below.
test band-1 {a rail just inside and just past 25 % too high} -body {
    list [misses 1 2 1.249 2] [misses 1 2 1.251 2]
} -result {{} {{x high}}}

test band-2 {a rail just inside and just past 25 % too low} -body {
    list [misses 1 2 0.801 2] [misses 1 2 0.799 2]
} -result {{} {{x low}}}

test band-3 {a factor of 2 either way misses} -body {
    list [misses 1 2 2 4] [misses 1 2 0.5 1]
} -result {{{x high} {y high}} {{x low} {y low}}}

# Magic x 2, y 1 fF: share +0.667, so OpenRCX's must lie within 0.333
# to 1.0; 2.398 / 0.81 gives 0.990 and 2.45 / 0.8085 gives 1.0075.
test share-1 {a difference just inside and just past half of Magic's} -body {
    list [misses 2 1 2.398 0.81] [misses 2 1 2.45 0.8085]
} -result {{} {{x / y difference off by more than 50 %}}}

test share-2 {a swapped rail misses on its sign and on both rails} -body {
    misses 2 1 1 2
} -result {{x low} {y high} {x / y difference not of Magic's sign}}

test share-3 {a swap that stays inside the rail band still misses} -body {
    misses 1.1 1 1 1.1
} -result {{x / y difference not of Magic's sign}}

test share-4 {rails equal in OpenRCX are no agreement} -body {
    misses 2 1 1.5 1.5
} -result {{x low} {y high} {x / y difference not of Magic's sign}}

#-----------------------------------------------------------------------
# Command line
#-----------------------------------------------------------------------

test cli-1 {the fixtures agree and the report says so} -body {
    lassign [run] status output report
    set handle [open $report]
    set text [read $handle]
    close $handle
    list $status [lindex [split $output \n] end] [string match "# generated by char/crosscheck.tcl *" $text]
} -result {0 {verdict: PASS, 6 rails and 3 pairs agree} 1}

test cli-2 {the table lists rails with Magic, OpenRCX and their ratio} -body {
    lassign [run] status output
    lrange [split $output \n] 2 4
} -result {{p          p                 3.000       3.300   1.100  ok} {           p_n               1.000       0.900   0.900  ok} {           diff/mean        +1.000      +1.143          ok}}

test cli-3 {a rail swapped with its partner is a miss, exit 3} -body {
    set path [spef_with "*1 p\n*2 p_n\n" "*1 p_n\n*2 p\n" swapped.spef]
    lassign [run spef $path] status output
    list $status [lindex [split $output \n] end]
} -result {3 {verdict: MISS, 3: p low; p_n high; p / p_n difference not of Magic's sign}}

test cli-4 {a net missing from the SPEF fails and leaves no report} -body {
    set text [fixture tiny.spef]
    set start [string first "*D_NET *4 " $text]
    set end [expr {[string first "*END" $text $start] + 4}]
    set path [makeFile [string replace $text $start $end] missing_net.spef]
    lassign [run spef $path] status output report
    list $status [string match "*net q_n is not in the SPEF*" $output] [file exists $report]
} -result {1 1 0}

test cli-5 {a garbled SPEF line fails with its number} -body {
    set path [spef_with "3 *1:1 *2:1 0.5\n" "3 *1:1 *2:1 0.5e\n" garbled.spef]
    lassign [run spef $path] status output report
    list $status [regexp {garbled.spef line \d+: expected a capacitor} $output] [file exists $report]
} -result {1 1 0}

test cli-6 {a line of no known kind fails} -body {
    set path [spef_with "*R_UNIT 1 OHM" "*R_UNIT 1 OHM\n*POWER_SUPPLY 1.2" unknown.spef]
    lassign [run spef $path] status output
    list $status [string match "*unknown.spef line * not understood: '*POWER_SUPPLY 1.2'*" $output]
} -result {1 1}

test cli-7 {a total that its capacitors do not make up fails} -body {
    set path [spef_with "*D_NET *3 1.3" "*D_NET *3 1.4" total.spef]
    lassign [run spef $path] status output
    list $status [string match "*net q totals 1.4* fF but its *CAP lines sum to 1.3* fF*" $output]
} -result {1 1}

test cli-8 {a missing SPEF fails} -body {
    lassign [run spef [file join $cases no_such.spef]] status output report
    list $status [string match "*no_such.spef: no such SPEF*" $output] [file exists $report]
} -result {1 1 0}

test cli-9 {a missing flat netlist fails} -body {
    lassign [run flat [file join $cases no_such.spice]] status output
    list $status [string match "*no_such.spice: no such netlist*" $output]
} -result {1 1}

test cli-10 {a missing own extraction fails} -body {
    lassign [run cells [file join $cases no_such]] status output
    list $status [string match "*egal_buf.spice: no such netlist*" $output]
} -result {1 1}

test cli-11 {a net without its *END fails} -body {
    set text [string trimright [fixture tiny.spef]]
    set path [makeFile [string range $text 0 end-4] unended.spef]
    lassign [run spef $path] status output
    list $status [string match "*net a has no \\*END*" $output]
} -result {1 1}

cleanupTests
