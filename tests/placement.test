namespace import -force tcltest::*
source check/placement.tcl

# HELPERS
# A record from device lines {name type gate w d g s ?b?}, ring lines and
# array boxes
proc record {devices {rings {}} {arrays {}}} {
    set lines [list "cell lp_case"]
    foreach d $devices {
        lassign $d name type gate w d g s b
        if {$b eq ""} {
            set b tail
        }
        lappend lines [list device $name $type gate $gate w $w l 1 d $d g $g s $s b $b]
    }
    foreach r $rings {
        lappend lines [list ring {*}$r]
    }
    foreach a $arrays {
        lappend lines [list array $a]
    }
    set path [file join $lp::build cases lp_case.rec]
    file mkdir [file dirname $path]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return $path
}

# The checker as CI runs it: its lines and its exit status
proc run {args} {
    set status 0
    if {[catch {exec tclsh check/placement.tcl {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "crash: $output"}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

set P pfet_01v8_lvt

# Two sides of a pair, B moved right by shift um
proc sides {shift} {
    global P
    set b0 [expr {2.25 + $shift}]
    set b1 [expr {3.25 + $shift}]
    return [list \
        [list m1 $P {0 0 1 2} 1 da ga tail] \
        [list m2 $P {3 0 4 2} 3 da ga tail] \
        [list m3 $P [list $b0 0 $b1 2] 4 db gb tail]]
}

# CENTROID
# Worked by hand: side A is weighted 1 at x 0.5 and 3 at x 3.5, so its
# centre is (0.5 + 10.5) / 4 = 2.75 um; side B is one device centred at
# 2.75 um. Both sit at y 1.0 um.
test centroid-hand {centres worked by hand} {
    placement::groups [dict get [placement::read [record [sides 0]]] devices]
} {da {2.75 1.0} db {2.75 1.0}}
test centroid-at-tolerance {offset of exactly 0.005 um passes} {
    lindex [placement::centroid [placement::read [record [sides 0.005]]]] 0
} 1
test centroid-past-tolerance {offset one grid step past the tolerance fails} {
    placement::centroid [placement::read [record [sides 0.010]]]
} {0 {FAIL lp_case: centroid mismatch, groups da and db apart by 0.0100 um in x and 0.0000 um in y, over 0.005 um}}
test centroid-y {offset in y alone fails} {
    set devices [list [list m1 $P {0 0 1 2} 2 da ga tail] [list m2 $P {0 0.01 1 2.01} 2 db gb tail]]
    lindex [placement::centroid [placement::read [record $devices]]] 0
} 0

# Three groups, c further off than b; the worse pair is reported in either order
set three {
    {m1 pfet_01v8_lvt {0 0 1 2} 2 da ga tail}
    {m2 pfet_01v8_lvt {0.003 0 1.003 2} 2 db gb tail}
    {m3 pfet_01v8_lvt {0.008 0 1.008 2} 2 dc gc tail}
}
test centroid-worst-order {the worse of two offsets, c listed last} {
    placement::centroid [placement::read [record $three]]
} {0 {FAIL lp_case: centroid mismatch, groups da and dc apart by 0.0080 um in x and 0.0000 um in y, over 0.005 um}}
test centroid-worst-reversed {the worse of two offsets, c listed first} {
    placement::centroid [placement::read [record [lreverse $three]]]
} {0 {FAIL lp_case: centroid mismatch, groups da and dc apart by 0.0080 um in x and 0.0000 um in y, over 0.005 um}}
test centroid-worst-passing {a passing line names the worse pair in either order} {
    set near [list [list m1 $P {0 0 1 2} 2 da ga tail] [list m2 $P {0.002 0 1.002 2} 2 db gb tail] \
        [list m3 $P {0.004 0 1.004 2} 2 dc gc tail]]
    list [placement::centroid [placement::read [record $near]]] \
        [placement::centroid [placement::read [record [lreverse $near]]]]
} [lrepeat 2 {1 {PASS lp_case matching: worst groups da and dc apart by 0.0040 um in x and 0.0000 um in y}}]

# DUMMIES
proc row {left right} {
    global P
    return [list $left \
        [list m2 $P {1 0 2 2} 2 da ga tail] [list m3 $P {2 0 3 2} 2 db gb tail] \
        [list m4 $P {3 0 4 2} 2 db gb tail] [list m5 $P {4 0 5 2} 2 da ga tail] $right]
}
set dummy {pfet_01v8_lvt {0 0 1 2} 2 tail tail tail}
test dummies-clean {a row with an off dummy at both ends passes} {
    lindex [placement::dummies [placement::read [record [row [list m1 {*}$dummy] \
        [list m6 $P {5 0 6 2} 2 tail vdd tail]]]]] 0
} 1
test dummies-right-missing {a row without its right dummy fails} {
    set devices [lrange [row [list m1 {*}$dummy] {}] 0 end-1]
    placement::dummies [placement::read [record $devices]]
} {0 {FAIL lp_case: dummy missing, row at y 0.000 m5 on the right: drain da and source tail differ}}
test dummies-gate-signal {a dummy whose gate is on a signal net fails} {
    placement::dummies [placement::read [record [row [list m1 $P {0 0 1 2} 2 tail ga tail] \
        [list m6 $P {5 0 6 2} 2 tail tail tail]]]]
} {0 {FAIL lp_case: dummy missing, row at y 0.000 m1 on the left: gate on ga holds it neither to its source nor to vdd}}
test dummies-on-signal {a dummy with source and drain on a signal net fails} {
    lindex [placement::dummies [placement::read [record [row [list m1 $P {0 0 1 2} 2 da da da] \
        [list m6 $P {5 0 6 2} 2 tail tail tail]]]]] 0
} 0

# DEVICES IN PARALLEL
# The fingers of one device: every active finger sits on the drain and on the
# source, which Magic names by position, so d and s alternate. Dummies at
# both ends, the bulk of every finger given.
proc fingers {drain source bulk {left {}} {right {}}} {
    global P
    if {$left eq ""} {
        set left [list m1 $P {0 0 1 2} 2 $source $source $source $bulk]
    }
    if {$right eq ""} {
        set right [list m6 $P {5 0 6 2} 2 $source $source $source $bulk]
    }
    return [list $left \
        [list m2 $P {1 0 2 2} 2 $drain gin $source $bulk] [list m3 $P {2 0 3 2} 2 $source gin $drain $bulk] \
        [list m4 $P {3 0 4 2} 2 $drain gin $source $bulk] [list m5 $P {4 0 5 2} 2 $source gin $drain $bulk] $right]
}
test parallel-source {the source on the bulk is the common net, the drain named first or last, fingers in either order} {
    lmap devices [list [fingers da tail tail] [lreverse [fingers da tail tail]] \
        [fingers zd tail tail] [lreverse [fingers zd tail tail]]] {
        placement::common [dict get [placement::read [record $devices]] devices]
    }
} {tail tail tail tail}
test parallel-clean {one device's fingers with dummies on the source pass} {
    placement::dummies [placement::read [record [fingers da tail tail]]]
} {1 {PASS lp_case dummies: the row ends in dummies on tail or a supply}}
test parallel-dummy-drain {a dummy on the drain net fails, the drain named first} {
    placement::dummies [placement::read [record [fingers da tail tail [list m1 $P {0 0 1 2} 2 da da da tail]]]]
} {0 {FAIL lp_case: dummy missing, row at y 0.000 m1 on the left: drain and source on da, neither a supply nor tail}}
test parallel-dummy-drain-last {a dummy on the drain net fails, the drain named last} {
    placement::dummies [placement::read [record [fingers zd tail tail {} [list m6 $P {5 0 6 2} 2 zd zd zd tail]]]]
} {0 {FAIL lp_case: dummy missing, row at y 0.000 m6 on the right: drain and source on zd, neither a supply nor tail}}
test parallel-off-bulk {with the bulk on neither net there is no common net, and dummies on the source pass} {
    set record [placement::read [record [fingers da tail vdd]]]
    list [placement::common [dict get $record devices]] [placement::dummies $record]
} {{} {1 {PASS lp_case dummies: the row ends in dummies on da, tail or a supply}}}
test parallel-off-bulk-third {with the bulk on neither net, a dummy on a third net fails} {
    placement::dummies [placement::read [record [fingers da tail vdd [list m1 $P {0 0 1 2} 2 zz zz zz vdd]]]]
} {0 {FAIL lp_case: dummy missing, row at y 0.000 m1 on the left: drain and source on zz, neither a supply nor da nor tail}}
test parallel-off-bulk-two-bulks {fingers on two bulks, neither on their nets, leave dummies on the source failing} {
    set devices [fingers da tail vdd]
    lset devices 2 7 nw
    lindex [placement::dummies [placement::read [record $devices]]] 0
} 0

# The drain is the wrong net for a dummy, but without bias the checker can't
# tell it from the source when the bulk is on neither net. This case fails
# and is a listed miss.
test off-bulk-drain-dummy {a dummy on the drain of a row whose bulk is on neither net fails} {
    lindex [placement::dummies [placement::read [record [fingers da tail vdd [list m1 $P {0 0 1 2} 2 da da da vdd]]]]] 0
} 0
test parallel-off-bulk-supply {with the bulk on neither net, dummies on vdd pass} {
    set off [list $P {0 0 1 2} 2 vdd vdd vdd vdd]
    set devices [fingers da tail vdd [list m1 {*}$off] [list m6 $P {5 0 6 2} 2 vdd vdd vdd vdd]]
    lindex [placement::dummies [placement::read [record $devices]]] 0
} 1
test parallel-bulks-differ {fingers whose bulks differ give no common net, in either order} {
    set devices [fingers da tail tail]
    lset devices 2 7 da
    list [placement::common [dict get [placement::read [record $devices]] devices]] \
        [placement::common [dict get [placement::read [record [lreverse $devices]]] devices]]
} {{} {}}
test parallel-resistors {resistors in parallel have no common net, so dummies on one end fail} -body {
    set path $lp::build/cases/parallel.rec
    set out [open $path w]
    puts $out "cell lp_case"
    foreach {name x plus minus} {r1 0 a a r2 1 a b r3 2 b a r4 3 a a} {
        puts $out [list device $name res_high_po_0p35 body [list $x 0 [expr {$x + 0.35}] 5] w 0.35 l 5 plus $plus minus $minus b vss]
    }
    close $out
    set record [placement::read $path]
    list [placement::common [dict get $record devices]] [lindex [placement::dummies $record] 0]
} -result {{} 0}

# A ONE-CAPACITOR ARRAY
# tests/cases/lp_mim_single.rec and .spice are the record and subcircuit that
# lp::mimarray writes for -nx 2 -ny 2 -size 5 -ratio 1 -dummies 1: a ring of
# dummies around four units of one capacitor, each active unit on both top
# and bottom. The checker finds the subcircuit with -spice tests/cases.
set single tests/cases/lp_mim_single.rec

# The case with its nets renamed by rename and its device lines changed by
# edits (device name, then fields to set or "drop"), under build/test
proc recase {name rename {edits {}}} {
    global single
    set in [open $single]
    set lines {}
    foreach line [split [string trim [read $in]] \n] {
        if {[lindex $line 0] eq "device"} {
            set device [lindex $line 1]
            set fields [lrange $line 3 end]
            foreach key {top bottom} {
                set net [dict get $fields $key]
                if {[dict exists $rename $net]} {
                    dict set fields $key [dict get $rename $net]
                }
            }
            if {[dict exists $edits $device]} {
                set change [dict get $edits $device]
                if {$change eq "drop"} {
                    continue
                }
                set fields [dict merge $fields $change]
            }
            set line [list {*}[lrange $line 0 2] {*}$fields]
        }
        lappend lines $line
    }
    close $in
    set path $lp::build/cases/$name.rec
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return $path
}

test single-current {the case is the record and subcircuit the generator writes today} -setup {
    lp::mimarray lp_mim_single -nx 2 -ny 2 -size 5 -ratio 1 -dummies 1
} -body {
    set same {}
    foreach {case built} [list $single records/lp_mim_single.rec tests/cases/lp_mim_single.spice spice/lp_mim_single.spice] {
        set texts {}
        foreach path [list $case $lp::build/$built] {
            set in [open $path]
            lappend texts [read $in]
            close $in
        }
        lappend same [expr {[lindex $texts 0] eq [lindex $texts 1]}]
    }
    set same
} -result {1 1}
test single-passes {the checker as CI runs it passes the case} {
    run -spice tests/cases $single
} {0 {PASS lp_mim_single groups: bottom/top (4 devices) as in the subcircuit
PASS lp_mim_single matching: 1 group, nothing to compare
PASS lp_mim_single dummies: all 4 rows end in dummies on bottom or a supply}}
test single-bottom-order {the bottom plate is the common net, named first or last, units in either order} {
    set result {}
    foreach rename {{top n2 bottom n1} {top n1 bottom n2}} {
        set devices [dict get [placement::read [recase order $rename]] devices]
        lappend result [placement::common $devices] [placement::common [lreverse $devices]]
    }
    set result
} {n1 n1 n2 n2}
test single-dummy-on-top {a dummy with both plates on the top net fails} {
    run -spice tests/cases [recase top {} {c1 {top top bottom top}}]
} {1 {PASS lp_mim_single groups: bottom/top (4 devices) as in the subcircuit
PASS lp_mim_single matching: 1 group, nothing to compare
FAIL lp_mim_single: dummy missing, row at y 4.500 c1 on the left: top and bottom on top, neither a supply nor bottom}}
test single-dummy-on-top-order {a dummy on the top net fails whether the top net is named first or last} {
    lmap {rename net} {{top n1 bottom n2} n1 {top n2 bottom n1} n2} {
        lassign [run -spice tests/cases [recase top $rename [list c8 [list top $net bottom $net]]]] status output
        list $status [string match "*dummy missing, row at y 14.000 c8 on the right: top and bottom on $net, neither a supply nor *" $output]
    }
} {{1 1} {1 1}}
test single-end-dropped {a row whose right dummy is gone fails} {
    run -spice tests/cases [recase end {} {c8 drop}]
} {1 {PASS lp_mim_single groups: bottom/top (4 devices) as in the subcircuit
PASS lp_mim_single matching: 1 group, nothing to compare
FAIL lp_mim_single: dummy missing, row at y 14.000 c7 on the right: top top and bottom bottom differ}}
test single-unit-swapped {a unit with its plates swapped leaves no common net, and every dummy fails} {
    lassign [run -spice tests/cases [recase swapped {} {c6 {top bottom bottom top}}]] status output
    list $status [regexp -all {on bottom, not a supply, and the devices share no common net} $output]
} {1 8}
test single-no-dummies {an array drawn with -dummies 0 fails the dummy rule} -setup {
    lp::mimarray lp_mim_bare -nx 2 -ny 2 -size 5 -ratio 1 -dummies 0
} -body {
    lassign [run $lp::build/records/lp_mim_bare.rec] status output
    list $status [string match "*FAIL lp_mim_bare: dummy missing, row at y 4.500 c1 on the left: top top and bottom bottom differ*" $output]
} -result {1 1}

# A BLOCK OF ROWS ON DIFFERENT SOURCES
# The plan lets a dummy sit on its row's own common source. A block holds
# rows on different sources, as ota_nmos will: M6 on vss, and MN2 of the
# reference on ns, whose dummies must sit on ns. Each row is an array of its
# own, so each finds its own common net.
test rows-own-source {dummies on each row's own source pass in a block of two rows} -body {
    set lines [list "cell lp_case" {array {0 0 4 2}} {array {0 5 4 7}}]
    foreach {name y d g s} {
        dummy1 0 vss vss vss  m6a 0 out x2 vss  m6b 0 out x2 vss  dummy2 0 vss vss vss
        dummy3 5 ns ns ns  mn2a 5 vbp vbn ns  mn2b 5 vbp vbn ns  dummy4 5 ns ns ns
    } x {0 1 2 3 0 1 2 3} {
        set box [list $x $y [expr {$x + 1}] [expr {$y + 2}]]
        lappend lines [list device $name nfet_01v8_lvt gate $box w 2 l 1 d $d g $g s $s b vss]
    }
    set path [file join $lp::build cases lp_case_block.rec]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    lindex [placement::dummies [placement::read $path]] 0
} -result 1

# ARRAYS
# A pair at x y, three devices as in sides, its nets named from prefix
proc twin {prefix x y shift} {
    global P
    set boxes {}
    foreach {x0 x1} [list 0 1 3 4 [expr {2.25 + $shift}] [expr {3.25 + $shift}]] {
        lappend boxes [list [expr {$x + $x0}] $y [expr {$x + $x1}] [expr {$y + 2}]]
    }
    lassign $boxes a b c
    return [list \
        [list ${prefix}1 $P $a 1 ${prefix}a ${prefix}g ${prefix}t] \
        [list ${prefix}2 $P $b 3 ${prefix}a ${prefix}g ${prefix}t] \
        [list ${prefix}3 $P $c 4 ${prefix}b ${prefix}h ${prefix}t]]
}
set apart {{-1 -1 6 3} {9 4 16 8}}
test arrays-unrelated {two arrays of unrelated pairs pass, and fail as one record} {
    set devices [concat [twin p 0 0 0] [twin q 10 5 0]]
    list [placement::centroid [placement::read [record $devices {} $apart]]] \
        [lindex [placement::centroid [placement::read [record $devices]]] 0]
} {{1 {PASS lp_case matching: 2 arrays with groups to compare, worst groups pa and pb apart by 0.0000 um in x and 0.0000 um in y}} 0}
test arrays-at-tolerance {a pair off by exactly 0.005 um in one of two arrays passes} {
    lindex [placement::centroid [placement::read [record [concat [twin p 0 0 0.005] [twin q 10 5 0]] {} $apart]]] 0
} 1
test arrays-off-centre {a pair off by 0.010 um in one of two arrays fails, naming it} {
    placement::centroid [placement::read [record [concat [twin p 0 0 0] [twin q 10 5 0.010]] {} $apart]]
} {0 {FAIL lp_case: centroid mismatch in array {9 4 16 8}, groups qa and qb apart by 0.0100 um in x and 0.0000 um in y, over 0.005 um}}
test arrays-worst-last {the worse of two arrays listed last, then with devices and arrays reversed} {
    set devices [concat [twin p 0 0 0.003] [twin q 10 5 0.008]]
    lsort -unique [list \
        [placement::centroid [placement::read [record $devices {} $apart]]] \
        [placement::centroid [placement::read [record [lreverse $devices] {} [lreverse $apart]]]]]
} {{0 {FAIL lp_case: centroid mismatch in array {9 4 16 8}, groups qa and qb apart by 0.0080 um in x and 0.0000 um in y, over 0.005 um}}}
test arrays-worst-first {the worse of two arrays listed first, then with devices and arrays reversed} {
    set devices [concat [twin p 0 0 0.008] [twin q 10 5 0.003]]
    lsort -unique [list \
        [placement::centroid [placement::read [record $devices {} $apart]]] \
        [placement::centroid [placement::read [record [lreverse $devices] {} [lreverse $apart]]]]]
} {{0 {FAIL lp_case: centroid mismatch in array {-1 -1 6 3}, groups pa and pb apart by 0.0080 um in x and 0.0000 um in y, over 0.005 um}}}
test arrays-worst-passing {a passing line names the worse array's pair in either order} {
    set devices [concat [twin p 0 0 0.002] [twin q 10 5 0.004]]
    lsort -unique [list \
        [placement::centroid [placement::read [record $devices {} $apart]]] \
        [placement::centroid [placement::read [record [lreverse $devices] {} [lreverse $apart]]]]]
} {{1 {PASS lp_case matching: 2 arrays with groups to compare, worst groups qa and qb apart by 0.0040 um in x and 0.0000 um in y}}}
test arrays-one {a record of one array line keeps the texts of a record without} {
    placement::centroid [placement::read [record [sides 0.010] {} {{0 0 4 2}}]]
} {0 {FAIL lp_case: centroid mismatch, groups da and db apart by 0.0100 um in x and 0.0000 um in y, over 0.005 um}}
test arrays-dummy {a row without its dummy fails in an array of its own, naming the array} -body {
    set lower [row [list m1 {*}$dummy] [list m6 $P {5 0 6 2} 2 tail vdd tail]]
    set upper [lmap d [fingers zd ns vss] {
        lassign [lindex $d 2] x0 - x1
        lreplace $d 0 2 n[lindex $d 0] $P [list $x0 5 $x1 7]
    }]
    lset upper end 4 zd
    placement::dummies [placement::read [record [concat $lower $upper] {} {{0 0 6 2} {0 5 6 7}}]]
} -result {0 {FAIL lp_case: dummy missing, array {0 5 6 7} row at y 5.000 nm6 on the right: drain zd and source ns differ}}

# Broken arrays, each failing with its own message and none of the rule texts
foreach {name arrays text} {
    outside {{0 0 4 2}} {device q1 lies in no array}
    overlap {{0 0 4 2} {-1 -1 16 8}} {device p1 lies in the arrays of lines}
    empty {{0 0 4 2} {9 4 16 8} {20 0 30 2}} {array that holds no device: array {20 0 30 2}}
} {
    test arrays-$name "a record fails: $text" -body [list apply {{arrays} {
        lassign [run [record [concat [twin p 0 0 0] [twin q 10 5 0]] {} $arrays]] status output
        list $status [llength [split $output \n]] [regexp {groups broken|centroid mismatch|dummy missing|ring open} $output] $output
    }} $arrays] -match glob -result "1 1 0 {FAIL *$text*}"
}

# RINGS
# A 10 by 5 um loop of 0.41 um tap, cut where asked
proc loop {{gap 0}} {
    set top [list {-0.41 5 10.41 5.41}]
    if {$gap > 0} {
        set top [list [list -0.41 5 5 5.41] [list [expr {5 + $gap}] 5 10.41 5.41]]
    }
    return [list ptap [list {*}$top {-0.41 -0.41 10.41 0} {-0.41 0 0 5} {10 0 10.41 5}]]
}
test ring-closed {a closed ring passes} {
    placement::rings [placement::read [record {} [list [loop]]]]
} {{1 {PASS lp_case ptap guard: 4 rectangles enclose an inside}}}
test ring-gap {a 0.5 um gap fails} {
    placement::rings [placement::read [record {} [list [loop 0.5]]]]
} {{0 {FAIL lp_case: ring open, the ptap taps leave no enclosed inside}}}
test ring-grid-gap {a gap of one grid step fails} {
    lindex [placement::rings [placement::read [record {} [list [loop 0.005]]]]] 0 0
} 0
test ring-filled {a filled rectangle has no inside} {
    lindex [placement::rings [placement::read [record {} {{ptap {{0 0 10 5}}}}]]] 0 0
} 0

# BROKEN RECORDS
test record-missing {a missing record fails and prints no rule's failure text} -body {
    lassign [run $lp::build/cases/nosuch.rec] status output
    list $status [string match "*centroid mismatch*" $output] [string match "*ring open*" $output] \
        [string match "*dummy missing*" $output] [string match "*groups broken*" $output] [string match "FAIL *missing*" $output]
} -result {1 0 0 0 0 1}
test record-empty {an empty record fails} -body {
    set path $lp::build/cases/empty.rec
    close [open $path w]
    lindex [run $path] 0
} -result 1
test record-garbled {a device line cut short fails} -body {
    set path $lp::build/cases/garbled.rec
    set out [open $path w]
    puts $out "cell lp_case\ndevice m1 pfet_01v8_lvt gate {0 0 1 2} w 2"
    close $out
    run $path
} -result [list 1 "FAIL $lp::build/cases/garbled.rec: $lp::build/cases/garbled.rec line 2 not understood: device m1 pfet_01v8_lvt gate {0 0 1 2} w 2"]
test record-bad-number {a gate box that is no number fails} -body {
    set path $lp::build/cases/number.rec
    set out [open $path w]
    puts $out "cell lp_case\ndevice m1 pfet_01v8_lvt gate {0 0 x 2} w 2 l 1 d a g b s c b d"
    close $out
    lindex [run $path] 0
} -result 1
test record-nan {a gate box corner of nan fails} -body {
    set path $lp::build/cases/nan.rec
    set out [open $path w]
    puts $out "cell lp_case\ndevice m1 pfet_01v8_lvt gate {0 0 nan 2} w 2 l 1 d a g b s c b d"
    close $out
    lindex [run $path] 0
} -result 1
test record-unbalanced {a line that is no Tcl list fails} -body {
    set path $lp::build/cases/brace.rec
    set out [open $path w]
    puts $out "cell lp_case\nring ptap \{\{0 0 1 1\}"
    close $out
    lindex [run $path] 0
} -result 1
test no-record-given {no record at all fails} {
    run
} {1 {FAIL no record given}}

# CELLS FROM THE GENERATORS
test clean-cells {the generators' pair and mirror records pass every rule} -setup {
    lp::pair lp_clean_abba -style abba -fingers 8
    lp::pair lp_clean_centroid -style centroid -fingers 8
    lp::mirror lp_clean_mirror -units 2 -ratio {1 3}
} -body {
    lassign [run {*}[lmap c {lp_clean_abba lp_clean_centroid lp_clean_mirror} {set c $lp::build/records/$c.rec}]] status output
    list $status [llength [lsearch -all [split $output \n] PASS*]]
} -result {0 12}
test record-devices {the record of a pair holds every finger with its nets} -body {
    set record [placement::read $lp::build/records/lp_clean_abba.rec]
    set nets {}
    foreach d [dict get $record devices] {
        dict incr nets [lsort [list [dict get $d d] [dict get $d s]]]
    }
    list [llength [dict get $record devices]] [lsort -stride 2 $nets] [llength [dict get $record rings]]
} -result {18 {{da tail} 8 {db tail} 8 {tail tail} 2} 1}

# MORE BROKEN RECORDS
foreach {name line text} {
    type-unknown {device m1 bjt_npn gate {0 0 1 2} w 2 l 1 d a g b s c b d} {has a device type it does not know}
    no-width {device m1 pfet_01v8_lvt gate {0 0 1 2} w 0 l 1 d a g b s c b d} {has a device of no size}
    ring-empty {ring ptap {}} {has a ring with no rectangle}
    ring-type {ring pwell {{0 0 1 1}}} {not understood}
    box-octal {device m1 pfet_01v8_lvt gate {0 0 010 2} w 2 l 1 d a g b s c b d} {010 is not a number}
    array-short {array {0 0 4}} {{0 0 4} is not 4 numbers}
    array-nan {array {0 0 nan 2}} {nan is not a number}
    array-extra {array {0 0 4 2} 1} {not understood}
    array-inverted {array {4 0 0 2}} {has an inverted array box}
} {
    test record-$name "a record line that fails: $text" -body [list apply {{name line} {
        set path $lp::build/cases/$name.rec
        set out [open $path w]
        puts $out "cell lp_case\n$line"
        close $out
        run $path
    }} $name $line] -match glob -result "1 {FAIL *$text*}"
}

# GROUPS
# Two escapes of a seeded draw of record faults (issue 26), each a sample's
# record as built today with one terminal moved:
# - tests/cases/lp_mirror_1to4_merged.rec: m3's source moved from vss onto
#   in, the reference's net, so that no net is common to every device and
#   the reference and output branches join into one group
# - tests/cases/lp_res_2and4_dangling.rec: r5's minus end moved from
#   a_510_n432# onto a_170_968#, the node between r2 and r4, so that r4 has
#   a dangling end and resistor 2's group has three ends for one resistor
# Their subcircuits are the committed cells/lp_mirror_1to4.spice and
# cells/lp_res_2and4.spice. A change to the generators that changes these
# records fails groups-cases-current, and the cases are then derived again.
set merged tests/cases/lp_mirror_1to4_merged.rec
set dangling tests/cases/lp_res_2and4_dangling.rec
set ruletexts {groups broken|centroid mismatch|dummy missing|ring open}

# A record under build/test with the fields of some devices set (a dict of
# device name to fields), its device lines reversed if asked
proc casewith {path name edits {reversed 0}} {
    set in [open $path]
    set devices {}
    set others {}
    foreach line [split [string trim [read $in]] \n] {
        if {[lindex $line 0] ne "device"} {
            lappend others $line
            continue
        }
        set fields [lrange $line 3 end]
        if {[dict exists $edits [lindex $line 1]]} {
            set fields [dict merge $fields [dict get $edits [lindex $line 1]]]
        }
        lappend devices [list {*}[lrange $line 0 2] {*}$fields]
    }
    close $in
    if {$reversed} {
        set devices [lreverse $devices]
    }
    set path $lp::build/cases/$name.rec
    file mkdir [file dirname $path]
    set out [open $path w]
    puts $out [join [list [lindex $others 0] {*}$devices {*}[lrange $others 1 end]] \n]
    close $out
    return $path
}

# The verdict line of one rule in the checker's output
proc ruleline {output rule} {
    lsearch -inline -regexp [split $output \n] "^(PASS \\S+ $rule:|FAIL \\S+: $rule)"
}

test groups-cases-current {each case is the sample's record as built today with one word of one line changed} -body {
    lmap {case sample} [list $merged lp_mirror_1to4 $dangling lp_res_2and4] {
        set texts {}
        foreach path [list $case build/records/$sample.rec] {
            set in [open $path]
            lappend texts [split [string trim [read $in]] \n]
            close $in
        }
        lassign $texts a b
        set lines 0
        set words 0
        foreach x $a y $b {
            if {$x ne $y} {
                incr lines
                foreach u $x v $y {
                    incr words [expr {$u ne $v}]
                }
            }
        }
        list $lines $words
    }
} -result {{1 1} {1 1}}
test groups-mirror-merged {the mirror whose branches merged fails with the groups text, though matching passes} {
    run -spice cells $merged
} {1 {PASS lp_mirror_1to4 ptap guard: 20 rectangles enclose an inside
FAIL lp_mirror_1to4: groups broken, the record has groups on in/out/vss (10 devices) where the subcircuit's branches are on in/vss (2 devices) and out/vss (8 devices)
PASS lp_mirror_1to4 matching: 1 group, nothing to compare
PASS lp_mirror_1to4 dummies: the row ends in dummies on a supply}}
test groups-res-dangling {the resistor group with three ends fails with the groups text, though matching passes} {
    run -spice cells $dangling
} {1 {PASS lp_res_2and4 ptap guard: 20 rectangles enclose an inside
FAIL lp_res_2and4: groups broken, resistor group a_510_n432#/r2a/r2b is no chain with two ends: a_170_968# joins 3 unit ends and the group has 3 ends
PASS lp_res_2and4 matching: worst groups a_510_n432#/r2a/r2b and r1a/r1b apart by 0.0000 um in x and 0.0000 um in y
PASS lp_res_2and4 dummies: the row ends in dummies on a supply}}
test groups-order {each case fails with the same text with its devices listed in reverse} {
    lmap {case name} [list $merged merged $dangling dangling] {
        set lines [lmap reversed {0 1} {
            ruleline [lindex [run -spice cells [casewith $case $name {} $reversed]] 1] {groups broken}
        }]
        list [llength [lsort -unique $lines]] [string match FAIL* [lindex $lines 0]]
    }
} {{1 1} {1 1}}

# Just past the escapes
test groups-mirror-undone {the mirror with m3's source back on vss passes, its devices either way round} {
    lmap reversed {0 1} {
        ruleline [lindex [run -spice cells [casewith $merged undone {m3 {s vss}} $reversed]] 1] groups
    }
} [lrepeat 2 {PASS lp_mirror_1to4 groups: in/vss (2 devices) and out/vss (8 devices) as in the subcircuit}]
test groups-mirror-named-round {an output finger with its drain and source named the other way passes} {
    lindex [run -spice cells [casewith $merged round {m3 {d vss s out}}]] 0
} 0
test groups-mirror-moved {m3's drain moved onto in puts it in the reference's branch, a device too many} {
    ruleline [lindex [run -spice cells [casewith $merged moved {m3 {d in s vss}}]] 1] {groups broken}
} {FAIL lp_mirror_1to4: groups broken, the record has groups on in/vss (3 devices) and out/vss (7 devices) where the subcircuit's branches are on in/vss (2 devices) and out/vss (8 devices)}
test groups-rows-merged {a finger of out2 with its vdd terminal moved onto out1 merges two branches of the three-row mirror} {
    ruleline [lindex [run -spice cells [casewith build/records/lp_mirror_rows3.rec rows {m2 {d out1}}]] 1] {groups broken}
} {FAIL lp_mirror_rows3: groups broken, the record has groups on out1/out2/vdd (16 devices) where the subcircuit's branches are on out1/vdd (4 devices) and out2/vdd (12 devices)}
test groups-two-chains {the resistors with r5's end back, two chains each with two ends, pass either way round} {
    lmap reversed {0 1} {
        ruleline [lindex [run -spice cells [casewith $dangling chains {r5 {minus a_510_n432#}} $reversed]] 1] groups
    }
} [lrepeat 2 {PASS lp_res_2and4 groups: r1a/r1b (2 devices) and r2a/r2b (4 devices) as in the subcircuit, each resistor group a chain with two ends}]
test groups-chains-on-vss {two chains that both end on the ring's vss pass, since a supply joins no group} -setup {
    lp::resarray lp_case_ends -width 0.35 -length 5 -units {2 4} -nets {r1b vss r2b vss}
} -body {
    lassign [run $lp::build/records/lp_case_ends.rec] status output
    list $status [ruleline $output groups]
} -result {0 {PASS lp_case_ends groups: r1a/vss (2 devices) and r2a/vss (4 devices) as in the subcircuit, each resistor group a chain with two ends}}

# A chain with one dangling end: r7's end moved off r2b onto a net that
# nothing else reaches. It is still one chain with two ends, but no group
# then reaches r2b, so the groups fail on the subcircuit's ports.
test groups-chain-dangling-end {a chain with a dangling end passes the chain rule and fails on the ports it reaches} {
    set path [casewith $dangling open {r5 {minus a_510_n432#} r7 {minus a_9_9#}}]
    set record [placement::read $path]
    set chains [lmap {label list} [placement::members [dict get $record devices]] {
        list $label [placement::chain $list]
    }]
    list [lsort -index 0 $chains] [ruleline [lindex [run -spice cells $path] 1] {groups broken}]
} {{{a_9_9#/r2a {}} {r1a/r1b {}}} {FAIL lp_res_2and4: groups broken, the record has groups on r2a (4 devices) where the subcircuit's branches are on r2a/r2b (4 devices)}}

# The chain rule on units given by their ends
proc chainunits {args} {
    lmap ends $args {dict create ends $ends}
}
test chain-shapes {one unit and a row of three are chains; a branch, a loop and two units in parallel are not} {
    lmap devices [list [chainunits {a b}] [chainunits {a x} {y x} {y b}] [chainunits {a x} {x b} {x c}] \
        [chainunits {a x} {x y} {y a}] [chainunits {a b} {b a}]] {
        placement::chain $devices
    }
} {{} {} {x joins 3 unit ends and the group has 3 ends} {the group has no ends} {the group has no ends}}
test chain-order {a branch gives the same reason with its units in either order} {
    list [placement::chain [chainunits {a x} {x b} {x c} {c d}]] [placement::chain [chainunits {c d} {x c} {x b} {a x}]]
} [lrepeat 2 {x joins 3 unit ends and the group has 3 ends}]

# Missing and garbled subcircuits fail with their own text, none of a rule's
set clean [casewith $merged clean {m3 {s vss}}]
test groups-spice-missing {a record without its subcircuit beside its folder fails} {
    lassign [run $merged] status output
    list $status [regexp $ruletexts $output] [lsearch -all -inline [split $output \n] FAIL*]
} {1 0 {{FAIL lp_mirror_1to4: subcircuit tests/spice/lp_mirror_1to4.spice is missing}}}
test groups-spice-folder-missing {a -spice folder that does not exist fails} {
    lassign [run -spice tests/nosuch $clean] status output
    list $status [regexp $ruletexts $output] [lsearch -all -inline [split $output \n] FAIL*]
} {1 0 {{FAIL lp_mirror_1to4: subcircuit tests/nosuch/lp_mirror_1to4.spice is missing}}}
test groups-spice-flag {-spice without a folder fails} {
    run -spice
} {1 {FAIL -spice names no folder}}
test groups-spice-no-record {-spice with a folder but no record fails} {
    run -spice cells
} {1 {FAIL no record given}}
foreach {name pattern replacement text} {
    cut-short {(?n)^xout_1 out in vss vss } {xout_1 out in vss } {is not 4 nets and a model: xout_1}
    no-ends {(?n)^\.ends.*$} {} {has no .ends lp_mirror_1to4}
    other-cell {\.subckt lp_mirror_1to4} {.subckt lp_mirror_1to3} {is not the subcircuit lp_mirror_1to4}
    port-twice {(?n)^(\.subckt \S+ in out) vss} {\1 out} {names a port twice}
    unnamed {(?n)^xout_1 } {xout } {has an instance not named xBRANCH_N: xout out}
    repeated {(?n)^xout_2 } {xout_1 } {repeats the instance xout_1}
    model {(?n)^(xout_1 .*) sky130_fd_pr__nfet_01v8_lvt} {\1 sky130_fd_pr__npn_05v5} {has no device model that the checker knows}
    parameter {(?n)^(xout_1 .*) w=2} {\1 w=nan} {has a parameter that is no key=number}
    stray {(?n)^(xdummy_1 .*)$} "\\1\nr1 in out 1k" {line 4 not understood: r1 in out 1k}
    empty {(?s)^.*$} {} {holds no .subckt lp_mirror_1to4}
} {
    test groups-spice-$name "a garbled subcircuit fails: $text" -body [list apply {{pattern replacement} {
        global clean ruletexts
        set in [open cells/lp_mirror_1to4.spice]
        set spice [read $in]
        close $in
        if {![regsub $pattern $spice $replacement spice]} {
            return "pattern not found"
        }
        set folder $lp::build/cases/spice-garbled
        file mkdir $folder
        set out [open $folder/lp_mirror_1to4.spice w]
        puts -nonewline $out $spice
        close $out
        lassign [run -spice $folder $clean] status output
        list $status [regexp $ruletexts $output] [lsearch -all -inline [split $output \n] FAIL*]
    }} $pattern $replacement] -match glob -result "1 0 {{FAIL lp_mirror_1to4: *$text*}}"
}

# PROTECTION DIODES
# tests/cases/lp_diode_ptap.rec and tests/cases/lp_diode_nwell.rec, with
# their .spice, are what lp::diode writes for -w 6 -l 6 -net in of each
# type: the samples lp_ring_ptap and lp_ring_nwell under other names. A diode
# matches nothing and has no dummies, and the devices beside it must be
# judged as if it were not there.
test diode-cases-current {the cases are the records and subcircuits the generator writes today} -setup {
    lp::diode lp_diode_ptap -type pw2nd -w 6 -l 6 -net in
    lp::diode lp_diode_nwell -type pd2nw -w 6 -l 6 -net in
} -body {
    lmap cell {lp_diode_ptap lp_diode_nwell} {
        lmap {folder extension} {records rec spice spice} {
            set texts {}
            foreach path [list tests/cases/$cell.$extension $lp::build/$folder/$cell.$extension] {
                set in [open $path]
                lappend texts [read $in]
                close $in
            }
            expr {[lindex $texts 0] eq [lindex $texts 1]}
        }
    }
} -result {{1 1} {1 1}}
test diode-passes {a record of one diode of either type passes every rule} {
    lmap cell {lp_diode_ptap lp_diode_nwell} {
        run -spice tests/cases tests/cases/$cell.rec
    }
} {{0 {PASS lp_diode_ptap ptap guard: 20 rectangles enclose an inside
PASS lp_diode_ptap groups: in/vss (1 device) as in the subcircuit
PASS lp_diode_ptap matching: diodes only, nothing to match
PASS lp_diode_ptap dummies: diodes only, no row that needs them}} {0 {PASS lp_diode_nwell nwell guard: 20 rectangles enclose an inside
PASS lp_diode_nwell groups: in/vdd (1 device) as in the subcircuit
PASS lp_diode_nwell matching: diodes only, nothing to match
PASS lp_diode_nwell dummies: diodes only, no row that needs them}}}
foreach {name line text} {
    diode-no-cathode {device d1 diode_pw2nd_05v5 body {0 0 6 6} w 6 l 6 anode vss} {not understood}
    diode-no-width {device d1 diode_pw2nd_05v5 body {0 0 6 6} w 0 l 6 anode vss cathode in} {has a device of no size}
} {
    test record-$name "a diode line that fails: $text" -body [list apply {{name line} {
        set path $lp::build/cases/$name.rec
        set out [open $path w]
        puts $out "cell lp_case\n$line"
        close $out
        run $path
    }} $name $line] -match glob -result "1 {FAIL *$text*}"
}

# A record of MOS devices as record writes them, with a diode line listed
# first or last. The diode's plate lies right of them and spans the same y,
# so that it would end their row if the dummy rule took it.
proc withdiode {devices where} {
    set path [record $devices]
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    set diode {device d1 diode_pw2nd_05v5 body {6 0 12 2} w 6 l 2 anode vss cathode in}
    set lines [linsert $lines [expr {$where eq "first" ? 1 : "end"}] $diode]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return $path
}
test diode-pair-off-centre {a pair 0.010 um off centre still fails beside a diode listed first or last} {
    lmap where {first last} {
        placement::centroid [placement::read [withdiode [sides 0.010] $where]]
    }
} [lrepeat 2 {0 {FAIL lp_case: centroid mismatch, groups da and db apart by 0.0100 um in x and 0.0000 um in y, over 0.005 um}}]
test diode-pair-centred {the centred pair passes beside a diode listed first or last} {
    lmap where {first last} {
        placement::centroid [placement::read [withdiode [sides 0] $where]]
    }
} [lrepeat 2 {1 {PASS lp_case matching: worst groups da and db apart by 0.0000 um in x and 0.0000 um in y}}]
test diode-row-dummies {a row without its right dummy still fails with a diode at its right, listed first or last} {
    lmap where {first last} {
        placement::dummies [placement::read [withdiode [lrange [row [list m1 {*}$dummy] {}] 0 end-1] $where]]
    }
} [lrepeat 2 {0 {FAIL lp_case: dummy missing, row at y 0.000 m5 on the right: drain da and source tail differ}}]

# The diode is a branch of its own in the subcircuit, so it must be a group
# of its own in the record and leave the pair its common net, the tail
test diode-pair-groups {the pair's groups and the diode's match the subcircuit, the diode listed first or last} -body {
    set folder $lp::build/cases/diode-pair
    file mkdir $folder
    set out [open $folder/lp_case.spice w]
    puts $out [join {
        {.subckt lp_case da db ga gb tail in vss}
        {xa_1 da ga tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=1}
        {xa_2 da ga tail tail sky130_fd_pr__pfet_01v8_lvt w=3 l=1}
        {xb_1 db gb tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1}
        {xd_1 vss in sky130_fd_pr__diode_pw2nd_05v5 area=12 perim=16}
        {.ends lp_case}
    } \n]
    close $out
    lmap where {first last} {
        ruleline [lindex [run -spice $folder [withdiode [sides 0] $where]] 1] groups
    }
} -result [lrepeat 2 {PASS lp_case groups: da/tail (2 devices), db/tail (1 device) and in/vss (1 device) as in the subcircuit}]

# The subcircuit parser takes a diode as two nets and a model
test diode-subcircuit {a diode instance line is read with its two nets} {
    placement::subcircuit tests/cases/lp_diode_ptap.spice lp_diode_ptap
} {ports {in vss} devices {{name xd_1 branch d kind diode ends {vss in}}}}
foreach {name nets} {three {vss in in} one {vss}} {
    test diode-subcircuit-$name "a diode instance line of $name net[expr {$name eq "one" ? "" : "s"}] is refused" -body [list apply {{name nets} {
        set folder $lp::build/cases/diode-$name
        file mkdir $folder
        set in [open tests/cases/lp_diode_ptap.spice]
        set spice [read $in]
        close $in
        set out [open $folder/lp_diode_ptap.spice w]
        puts -nonewline $out [string map [list "xd_1 vss in " "xd_1 $nets "] $spice]
        close $out
        placement::subcircuit $folder/lp_diode_ptap.spice lp_diode_ptap
    }} $name $nets] -returnCodes error -result "$lp::build/cases/diode-$name/lp_diode_ptap.spice line 3 is not 2 nets and a model: xd_1 $nets sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24"
}
