namespace import -force tcltest::*
source check/placement.tcl

# HELPERS
# The device lines of a generated cell's record as dicts, and its other lines
proc recordparts {cell} {
    set in [open $lp::build/records/$cell.rec]
    set text [read $in]
    close $in
    set devices {}
    set others {}
    foreach line [split [string trim $text] \n] {
        if {[lindex $line 0] eq "device"} {
            lappend devices [dict create name [lindex $line 1] type [lindex $line 2] {*}[lrange $line 3 end]]
        } else {
            lappend others $line
        }
    }
    return [list $devices $others]
}

# A record file from record parts, read back by the checker
proc caserecord {name devices others} {
    set lines [list [lindex $others 0]]
    foreach d $devices {
        lappend lines [list device [dict get $d name] [dict get $d type] {*}[dict remove $d name type]]
    }
    lappend lines {*}[lrange $others 1 end]
    set path [file join $lp::build cases $name.rec]
    file mkdir [file dirname $path]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return [placement::read $path]
}

# Distinct bottom edges of the gate boxes, lowest first
proc rowedges {devices} {
    lsort -real -unique [lmap d $devices {lindex [dict get $d gate] 1}]
}

# GENERATED ROWS
test rows-clean {a three-row PMOS mirror with an odd reference passes matching and dummies} -setup {
    lp::mirror lp_rows_mirror -device pfet_01v8_lvt -w 2 -l 1 -units 1 -ratio {2 6} -rows 3
} -body {
    set record [placement::read $lp::build/records/lp_rows_mirror.rec]
    list [placement::centroid $record] [placement::dummies $record]
} -result {{1 {PASS lp_rows_mirror matching: worst groups in and out1 apart by 0.0000 um in x and 0.0000 um in y}} {1 {PASS lp_rows_mirror dummies: all 3 rows end in dummies on vdd or a supply}}}
test rows-clean-even {a two-row NMOS mirror of 10 units passes matching and dummies} -setup {
    lp::mirror lp_rows_even -device nfet_01v8_lvt -w 1 -l 0.5 -units 2 -ratio {1 3} -rows 2
} -body {
    set record [placement::read $lp::build/records/lp_rows_even.rec]
    list [lindex [placement::centroid $record] 0] [placement::dummies $record]
} -result {1 {1 {PASS lp_rows_even dummies: all 2 rows end in dummies on vss or a supply}}}
test rows-pitch {the three rows stack at one pitch} -body {
    lassign [recordparts lp_rows_mirror] devices
    lassign [rowedges $devices] a b c
    list [llength [rowedges $devices]] [expr {abs(($b - $a) - ($c - $b)) < 1e-6}]
} -result {3 1}
test rows-subckt {the three-row mirror's subcircuit holds 2, 4 and 12 fingers and a dummy at each row end} -body {
    set in [open $lp::build/spice/lp_rows_mirror.spice]
    set text [read $in]
    close $in
    set fingers {}
    foreach line [split $text \n] {
        if {[regexp {^x([a-z0-9]+)_\d+ } $line -> stem]} {
            dict incr fingers $stem
        }
    }
    lsort -stride 2 $fingers
} -result {dummy 6 out1 4 out2 12 ref 2}
test rows-one-unchanged {-rows 1 writes the committed one-row subcircuit} -setup {
    lp::mirror lp_rows_one -device nfet_01v8_lvt -w 2 -l 2 -units 1 -ratio 4 -rows 1
} -body {
    set in [open $lp::build/spice/lp_rows_one.spice]
    set built [read $in]
    close $in
    set in [open cells/lp_mirror_1to4.spice]
    set committed [read $in]
    close $in
    expr {[string map {lp_rows_one lp_mirror_1to4} $built] eq $committed}
} -result 1

# FAULTS IN THE RECORD
test rows-swapped {a reference unit swapped with an out2 unit of the bottom row fails matching} -body {
    lassign [recordparts lp_rows_mirror] devices others
    set bottom [lindex [rowedges $devices] 0]
    set boxes [lmap d $devices {dict get $d gate}]
    foreach i [lp::range [llength $devices]] {
        set d [lindex $devices $i]
        if {"in" ni [list [dict get $d d] [dict get $d s]]} continue
        set x0 [lindex [dict get $d gate] 0]
        foreach j [lp::range [llength $devices]] {
            lassign [dict get [lindex $devices $j] gate] x y
            if {$x == $x0 && $y == $bottom} {
                lset devices $i [dict replace $d gate [lindex $boxes $j]]
                lset devices $j [dict replace [lindex $devices $j] gate [lindex $boxes $i]]
            }
        }
    }
    lassign [placement::centroid [caserecord lp_rows_swapped $devices $others]] pass text
    list $pass [string match "FAIL lp_rows_mirror: centroid mismatch, *" $text]
} -result {0 1}
test rows-dummy-removed {the middle row without its right dummy fails} -body {
    lassign [recordparts lp_rows_mirror] devices others
    set middle [lindex [rowedges $devices] 1]
    set right {}
    foreach d $devices {
        lassign [dict get $d gate] x y
        if {$y == $middle && ($right eq "" || $x > [lindex [dict get $right gate] 0])} {
            set right $d
        }
    }
    set devices [lsearch -all -inline -exact -not $devices $right]
    placement::dummies [caserecord lp_rows_nodummy $devices $others]
} -match glob -result {0 {FAIL lp_rows_mirror: dummy missing, row at y 5.650 m* on the right: drain out1 and source vdd differ}}

# ORDER
test grid-odd-centre {1:2:6 on 3 by 3: the reference in the centre, out1 beside it} {
    lp::centroidgrid 3 3 {1 2 6}
} {{2 2 2} {1 0 1} {2 2 2}}
test grid-point-symmetric {48 units on 12 by 4: each unit's reflection through the centre is of its group} {
    set cells [concat {*}[lp::centroidgrid 12 4 {2 8 34 2 2}]]
    list [expr {$cells eq [lreverse $cells]}] [lmap k {0 1 2 3 4} {llength [lsearch -all $cells $k]}]
} {1 {2 8 34 2 2}}

# ROW COUNT
test rows-zero {no rows} {
    refusal lp::mirror lp_test -rows 0
} {lp::mirror: -rows 0 is not a whole number of at least 1}
test rows-one {one row} {
    refusal lp::mirror lp_test -rows 1
} none
test rows-fraction {a row count that is no whole number} {
    refusal lp::mirror lp_test -rows 2.5
} {lp::mirror: -rows 2.5 is not a whole number of at least 1}
test rows-text {a row count that is no number} {
    refusal lp::mirror lp_test -rows x
} {lp::mirror: -rows x is not a whole number of at least 1}
test rows-hex {a row count written in hex} {
    refusal lp::mirror lp_test -rows 0x2
} {lp::mirror: -rows 0x2 is not a whole number of at least 1}
test rows-octal {a row count with a leading zero, which Tcl reads as octal} {
    refusal lp::mirror lp_test -rows 010
} {lp::mirror: -rows 010 is not a whole number of at least 1}
test rows-space {a row count with a leading space} {
    refusal lp::mirror lp_test -rows { 2}
} {lp::mirror: -rows  2 is not a whole number of at least 1}
test rows-empty {an empty row count} {
    refusal lp::mirror lp_test -rows {}
} {lp::mirror: -rows  is not a whole number of at least 1}
test units-hex {a unit count written in hex} {
    refusal lp::mirror lp_test -units 0x2
} {lp::mirror: -units 0x2 is not a whole number of at least 1}

# ROWS THAT DIVIDE THE UNITS
test rows-divide-past {4 rows for 6 units} {
    refusal lp::mirror lp_test -units 2 -ratio 2 -rows 4
} {lp::mirror: -rows 4 does not divide the 6 units of -units 2 -ratio {2}}
test rows-divide {3 rows for 6 units} {
    refusal lp::mirror lp_test -units 2 -ratio 2 -rows 3
} none
test rows-over-total {7 rows for 6 units} {
    refusal lp::mirror lp_test -units 2 -ratio 2 -rows 7
} {lp::mirror: -rows 7 does not divide the 6 units of -units 2 -ratio {2}}
test rows-at-total {6 rows for 6 units, one unit a row} {
    refusal lp::mirror lp_test -units 2 -ratio 2 -rows 6
} none

# ODD GROUPS
test rows-two-odd {1:1:2 on 2 rows leaves two odd groups} {
    refusal lp::mirror lp_test -units 1 -ratio {1 2} -rows 2
} {lp::mirror: -units 1 -ratio {1 2} -rows 2: 2 groups have an odd unit count, and a common centroid over rows takes one only in the centre unit of an odd total}
test rows-three-odd {1:1:1 on 3 rows leaves three odd groups in an odd total} {
    refusal lp::mirror lp_test -units 1 -ratio {1 1} -rows 3
} {lp::mirror: -units 1 -ratio {1 1} -rows 3: 3 groups have an odd unit count, and a common centroid over rows takes one only in the centre unit of an odd total}
test rows-one-odd {1:2 on 3 rows puts the odd reference in the centre} {
    refusal lp::mirror lp_test -units 1 -ratio 2 -rows 3
} none
test rows-one-keeps-message {-rows 1 keeps the one-row refusal} {
    refusal lp::mirror lp_test -units 1 -ratio 3 -rows 1
} {lp::mirror: -units 1 -ratio {3}: 2 groups have an odd unit count, and a one-row common centroid takes at most one}
