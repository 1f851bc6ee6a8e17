#=======================================================================
# block.test    processing element: model, testbench and faults
#=======================================================================

package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set block  [file join $root block]
set cells  [file join $root cells]
set cases  [file join $root tests cases]
set faults [file join $root tests faults]

source [file join $root tests icarus.tcl]
source [file join $block pe_model.tcl]

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]

#-----------------------------------------------------------------------
# Helpers
#-----------------------------------------------------------------------

# outputs of one slice for the inputs named, every other input 0
proc slice_outputs {slice args} {
    set values [dict create]
    foreach name $egal::pe::inputs {
        dict set values $name 0
    }
    foreach name $args {
        dict set values $name 1
    }
    set result [egal::pe::evaluate $values]
    return [list [dict get $result s$slice] [dict get $result c_h$slice] \
                 [dict get $result c_f$slice]]
}

# block, cell models and the kit's models of the capture cells
proc block_sources {netlist} {
    set sources [list $netlist]
    foreach cell {egal_buf egal_and2 egal_or2 egal_xor2 egal_nand3} {
        lappend sources [file join $::cells $cell.v]
    }
    foreach name {sg13g2_stdcell.v sg13g2_udp.v} {
        set path [file join $::kit $name]
        if {![file exists $path]} {
            error "kit model $path not found"
        }
        lappend sources $path
    }
    lappend sources [file join $::block pe_tb.v]
    return $sources
}

# Check the testbench's report and return it as a dict. Every line but the
# last is a sample; the last gives the verdict and the counts, which must
# agree with the samples.
proc parse_block_report {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 1 || [string trim $text] eq ""} {
        error "cannot parse report: empty"
    }
    set checks 0
    set bad    {}
    foreach line [lrange $lines 0 end-1] {
        lassign [check_line $line] label expected got status
        incr checks
        if {$status eq "bad"} {
            lappend bad $line
        }
    }

    set last [lindex $lines end]
    if {![regexp {^(PASS|FAIL) vectors=(\d+) checks=(\d+) mismatches=(\d+)(?: (.+))?$} \
              $last -> verdict vectors counted mismatches problem]} {
        error "cannot parse report verdict: $last"
    }
    if {$counted != $checks || $mismatches != [llength $bad]} {
        error "cannot parse report, verdict $last after $checks checks"
    }
    if {$verdict eq "PASS" && ($mismatches > 0 || $problem ne ""
                               || $vectors == 0 || $checks != 2 * $vectors)} {
        error "cannot parse report, verdict $last disagrees with its counts"
    }
    if {$verdict eq "FAIL" && $mismatches == 0 && $problem eq ""} {
        error "cannot parse report, verdict $last gives no reason"
    }
    return [dict create verdict $verdict vectors $vectors checks $checks \
                mismatches $mismatches problem $problem bad $bad]
}

# run the testbench on a netlist with the given plusargs
proc run_block {dir netlist plusargs} {
    parse_block_report [simulate $dir 2012 pe_tb [block_sources $netlist] $plusargs]
}

# copy of the netlist with one planted fault
proc patched_netlist {dir patch} {
    set netlist [file join $dir pe.v]
    file copy [file join $::block pe.v] $netlist
    exec patch --batch --silent $netlist [file join $::faults $patch] 2>@1
    return $netlist
}

# copy of the netlist with one piece of text replaced, which must occur once
proc edited_netlist {dir from to} {
    set handle [open [file join $::block pe.v]]
    set text [read $handle]
    close $handle
    set first [string first $from $text]
    if {$first < 0 || [string first $from $text [expr {$first + 1}]] >= 0} {
        error "'$from' does not occur exactly once in block/pe.v"
    }
    set text [string replace $text $first [expr {$first + [string length $from] - 1}] $to]
    set netlist [file join $dir pe.v]
    set handle [open $netlist w]
    puts -nonewline $handle $text
    close $handle
    return $netlist
}

#-----------------------------------------------------------------------
# Reference model
#-----------------------------------------------------------------------

test pe-1.1 {all ones add up to 4 in each slice} -body {
    list [slice_outputs 0 {*}$egal::pe::inputs] [slice_outputs 1 {*}$egal::pe::inputs]
} -result {{0 1 1} {0 1 1}}

test pe-1.2 {all zeros} -body {
    list [slice_outputs 0] [slice_outputs 1]
} -result {{0 0 0} {0 0 0}}

# Sum 2 in two ways: the half adder's carry, or the full adder's.
test pe-1.3 {a b and s_in set the half-adder carry} -body {
    slice_outputs 0 a0 b s_in0
} -result {0 1 0}

test pe-1.4 {q m and c_in set the full-adder carry} -body {
    slice_outputs 0 q m0 c_in0
} -result {0 0 1}

test pe-1.5 {sum 3 with the half-adder carry, then with the full-adder carry} -body {
    list [slice_outputs 1 a1 b s_in1 c_in1] [slice_outputs 1 q m1 s_in1 c_in1]
} -result {{1 1 0} {1 0 1}}

test pe-1.6 {slices are independent apart from b and q} -body {
    list [slice_outputs 0 a1 b s_in1] [slice_outputs 1 a1 b s_in1]
} -result {{0 0 0} {0 1 0}}

test pe-1.7 {every vector adds up} -body {
    set wrong 0
    for {set number 0} {$number < 1024} {incr number} {
        set values [egal::pe::vector $number]
        set result [egal::pe::evaluate $values]
        dict with values {}
        foreach j {0 1} {
            set total [expr {[set a$j] * $b + $q * [set m$j] + [set s_in$j] + [set c_in$j]}]
            set formed [expr {[dict get $result s$j]
                              + 2 * ([dict get $result c_h$j] + [dict get $result c_f$j])}]
            if {$total != $formed} {
                incr wrong
            }
        }
    }
    set wrong
} -result 0

test pe-1.8 {missing input fails} -body {
    egal::pe::evaluate [dict remove [egal::pe::vector 5] c_in1]
} -returnCodes error -result {input 'c_in1' is missing}

test pe-1.9 {input that is not a bit fails} -body {
    egal::pe::evaluate [dict replace [egal::pe::vector 5] q x]
} -returnCodes error -result {input 'q' is 'x', not 0 or 1}

test pe-1.10 {unknown input fails} -body {
    egal::pe::evaluate [dict replace [egal::pe::vector 5] m2 0]
} -returnCodes error -result {unknown input 'm2'}

test pe-1.11 {vector number out of range fails} -body {
    egal::pe::vector 1024
} -returnCodes error -match glob -result {vector number '1024' is not in*}

#-----------------------------------------------------------------------
# Vector lines and file
#-----------------------------------------------------------------------

test pe-2.1 {line of vector 1023 and back} -body {
    set text [egal::pe::line [egal::pe::vector 1023]]
    list $text [dict get [egal::pe::parse $text] c_f1]
} -result {{1111111111 011011} 1}

foreach {number text} {
    1 {011101001 100001}
    2 {0111010012 100001}
    3 {0111010010}
    4 {0111010010 100001 1}
    5 {0111010010  100001}
    6 {}
} {
    test pe-2.2.$number "garbled vector line '$text' fails" -body {
        egal::pe::parse $text
    } -returnCodes error -match glob -result {cannot parse vector line*}
}

test pe-2.3 {order is a fixed shuffle of every vector} -body {
    set order [egal::pe::order]
    list [llength $order] [llength [lsort -unique -integer $order]] \
        [expr {$order eq [egal::pe::order 1]}] [expr {$order eq [egal::pe::order 2]}] \
        [expr {[lrange $order 0 9] eq {0 1 2 3 4 5 6 7 8 9}}] \
        [expr {[lindex [lsort -integer $order] end]}]
} -result {1024 1024 1 0 0 1023}

test pe-2.4 {vector file holds 1024 lines that parse} -setup {
    set dir [scratch]
} -body {
    set path [file join $dir vectors.txt]
    set written [egal::pe::write $path]
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set inputs {}
    foreach text $lines {
        egal::pe::parse $text
        lappend inputs [lindex $text 0]
    }
    list $written [llength $lines] [llength [lsort -unique $inputs]]
} -cleanup {
    file delete -force $dir
} -result {1024 1024 1024}

#-----------------------------------------------------------------------
# Testbench
#-----------------------------------------------------------------------

test pe-3.1 {block matches the model on all 1024 vectors} -setup {
    set dir [scratch]
} -body {
    set vectors [file join $dir vectors.txt]
    egal::pe::write $vectors
    set report [run_block $dir [file join $block pe.v] [list +vectors=$vectors]]
    dict with report {
        puts "pe_tb: $verdict, $vectors vectors, $checks checks, $mismatches mismatches"
        list $verdict $vectors $checks $mismatches
    }
} -cleanup {
    file delete -force $dir
} -result {PASS 1024 2048 0}

# B_N of the and2 forming q m1 is wired to m1_n, so its input pair is null
# or both high whenever q and m1 differ, and the model gives x.
test pe-3.2 {miswired complement rail of an and2 fails with x} -setup {
    set dir [scratch]
} -body {
    set vectors [file join $dir vectors.txt]
    egal::pe::write $vectors
    set netlist [patched_netlist $dir and2_complement_rail.patch]
    set report [run_block $dir $netlist [list +vectors=$vectors]]
    set unknown 0
    foreach line [dict get $report bad] {
        if {[string match {*got=*x*} $line]} {
            incr unknown
        }
    }
    list [dict get $report verdict] [expr {[dict get $report mismatches] > 0}] \
        [expr {$unknown > 0}]
} -cleanup {
    file delete -force $dir
} -result {FAIL 1 1}

# With or2 in place of xor2, s1 is wrong exactly when hs1 and t1 are both
# 1, a quarter of the vectors, and each of those fails in rails and capture.
test pe-3.3 {or2 for the sum xor2 of slice 1 fails on 512 checks} -setup {
    set dir [scratch]
} -body {
    set vectors [file join $dir vectors.txt]
    egal::pe::write $vectors
    set netlist [patched_netlist $dir sum_xor2_as_or2.patch]
    set report [run_block $dir $netlist [list +vectors=$vectors]]
    dict with report {list $verdict $mismatches}
} -cleanup {
    file delete -force $dir
} -result {FAIL 512}

test pe-3.4 {missing vector file fails} -setup {
    set dir [scratch]
} -body {
    set report [run_block $dir [file join $block pe.v] \
                    [list +vectors=[file join $dir absent.txt]]]
    dict with report {list $verdict $vectors $problem}
} -cleanup {
    file delete -force $dir
} -result {FAIL 0 {cannot open the vector file}}

test pe-3.5 {no vector file named fails} -setup {
    set dir [scratch]
} -body {
    set report [run_block $dir [file join $block pe.v] {}]
    dict with report {list $verdict $problem}
} -cleanup {
    file delete -force $dir
} -result {FAIL {no +vectors argument}}

test pe-3.6 {empty vector file fails} -setup {
    set dir [scratch]
} -body {
    set vectors [file join $dir vectors.txt]
    close [open $vectors w]
    set report [run_block $dir [file join $block pe.v] [list +vectors=$vectors]]
    dict with report {list $verdict $problem}
} -cleanup {
    file delete -force $dir
} -result {FAIL {the vector file holds no vector}}

test pe-3.7 {garbled line in the vector file fails} -setup {
    set dir [scratch]
} -body {
    set vectors [file join $dir vectors.txt]
    set channel [open $vectors w]
    puts $channel "0111010010 100001\n0111010010 10000\n0111010010 100001"
    close $channel
    set report [run_block $dir [file join $block pe.v] [list +vectors=$vectors]]
    dict with report {list $verdict $problem}
} -cleanup {
    file delete -force $dir
} -result {FAIL {garbled vector line 2}}

test pe-3.8 {report parser rejects a verdict that disagrees with the checks} -body {
    parse_block_report "CHECK 55 rails/0 exp=10 got=01 bad\nPASS vectors=1 checks=1 mismatches=0"
} -returnCodes error -match glob -result {cannot parse*}

test pe-3.9 {report parser rejects a garbled line} -body {
    parse_block_report "CHECK 55 rails/0 exp=10 got=1 ok\nPASS vectors=1 checks=1 mismatches=0"
} -returnCodes error -match glob -result {cannot parse*}

test pe-3.10 {report parser rejects a failure without a reason} -body {
    parse_block_report "FAIL vectors=0 checks=0 mismatches=0"
} -returnCodes error -match glob -result {cannot parse*}

test pe-3.11 {report parser rejects empty output} -body {
    parse_block_report ""
} -returnCodes error -match glob -result {cannot parse*}

# With Y and Y_N of the nand3 of slice 1 exchanged, k1 is inverted, so
# c_f1 = u1 | k1 is wrong whenever u1 is 0, three quarters of the vectors,
# each in rails and capture.
test pe-3.12 {nand3 outputs exchanged fail on 1536 checks} -setup {
    set dir [scratch]
} -body {
    set vectors [file join $dir vectors.txt]
    egal::pe::write $vectors
    set netlist [edited_netlist $dir {x_k1_e (.Y(k1_e_n), .Y_N(k1_e)} {x_k1_e (.Y(k1_e), .Y_N(k1_e_n)}]
    set report [run_block $dir $netlist [list +vectors=$vectors]]
    dict with report {list $verdict $mismatches}
} -cleanup {
    file delete -force $dir
} -result {FAIL 1536}

test pe-3.13 {an edit of the netlist that matches nothing fails} -setup {
    set dir [scratch]
} -body {
    edited_netlist $dir {x_k2_e (} {x_k3_e (}
} -cleanup {
    file delete -force $dir
} -returnCodes error -result {'x_k2_e (' does not occur exactly once in block/pe.v}

#-----------------------------------------------------------------------
# Stage count
#-----------------------------------------------------------------------

# Truth tables over a0 b q m0 s_in0 c_in0 as 64-bit words. Each level holds
# every function that one more stage of two-input cells (and, or, xor, a
# buffer, either rail) can form from the level before.
proc variable_table {bit} {
    set table 0
    for {set row 0} {$row < 64} {incr row} {
        if {($row >> $bit) & 1} {
            set table [expr {$table | (1 << $row)}]
        }
    }
    return $table
}

proc next_level {functions} {
    set mask  [expr {(1 << 64) - 1}]
    set level [dict create]
    foreach function $functions {
        dict set level $function 1
        dict set level [expr {$mask ^ $function}] 1
    }
    set base  [dict keys $level]
    set count [llength $base]
    for {set i 0} {$i < $count} {incr i} {
        set x [lindex $base $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set y   [lindex $base $j]
            set and [expr {$x & $y}]
            set xor [expr {$x ^ $y}]
            dict set level $and 1
            dict set level [expr {$mask ^ $and}] 1
            dict set level $xor 1
            dict set level [expr {$mask ^ $xor}] 1
        }
    }
    return [dict keys $level]
}

# whether one more two-input cell forms target from the level
proc formable {target level} {
    set mask  [expr {(1 << 64) - 1}]
    set known [dict create]
    foreach function $level {
        dict set known $function 1
    }
    foreach x $level {
        if {[dict exists $known [expr {$target ^ $x}]]} {
            return 1
        }
    }
    foreach goal [list $target [expr {$mask ^ $target}]] {
        set above {}
        foreach x $level {
            if {($x & $goal) == $goal} {
                lappend above $x
            }
        }
        foreach x $above {
            foreach y $above {
                if {($x & $y) == $goal} {
                    return 1
                }
            }
        }
    }
    return 0
}

test pe-4.1 {the full-adder carry needs a fourth stage, the sum does not} -body {
    foreach bit {0 1 2 3 4 5} name {a b q m s_in c_in} {
        set $name [variable_table $bit]
    }
    set p   [expr {$a & $b}]
    set g   [expr {$q & $m}]
    set hs  [expr {$p ^ $s_in}]
    set c_h [expr {$p & $s_in}]
    set s   [expr {$hs ^ $g ^ $c_in}]
    set c_f [expr {($hs & $g) | ($hs & $c_in) | ($g & $c_in)}]

    set first  [next_level [list $a $b $q $m $s_in $c_in]]
    set second [next_level $first]
    list [formable $c_h $first] [formable $s $second] [formable $c_f $second]
} -result {1 1 0}

cleanupTests
