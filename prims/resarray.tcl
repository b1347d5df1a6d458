# Interdigitated res_high_po strips of one kit width. The strips stand side
# by side between their poly contact heads, with a dummy strip at each end,
# and each resistor's strips in a common-centroid order. Metal1 stubs carry
# each strip end to its own metal2 track in the channel above or below the
# strips; a track joins two strips of one resistor in series, or carries a
# resistor's end to its port at the right. A p-tap ring ties the substrate,
# and the dummies' ends, to vss.

namespace eval lp {
    variable res {
        widths {350 690 1410 2850 5730} head 2160 extra 160 space 500
        trackgap 500 trackpitch 500 margin 600 portrun 1500
    }
}

proc lp::resarray {name args} {
    set who lp::resarray
    set o [options $who {-width 0.35 -length 5 -units {2 4} -nets {} -kit sky130} $args]
    dict with o {}

    # INPUT CHECKS
    variable res
    check_kit $who ${-kit}
    check_name $who $name
    set W [check_size $who -width ${-width}]
    if {$W ni [dict get $res widths]} {
        fail $who "-width ${-width} is not a res_high_po width of the kit ([join [lmap w [dict get $res widths] {expr {$w / 1000.0}}] {, }] um)"
    }
    set L [check_size $who -length ${-length}]
    if {$L < 1000 || $L > 100000} {
        fail $who "-length ${-length} is outside the strip range 1 to 100 um"
    }
    check_list $who -units ${-units}
    if {[llength ${-units}] < 2} {
        fail $who "-units {${-units}} names fewer than two resistors"
    }
    if {[llength ${-units}] > [most resarray.resistors]} {
        fail $who "-units {${-units}} names [llength ${-units}] resistors, over [most resarray.resistors], the most resistors of an array"
    }
    set counts {}
    foreach n ${-units} {
        check_count $who -units $n
        lappend counts [check_most $who -units $n [most resarray.strips] "the most strips of a resistor"]
    }
    set total [tcl::mathop::+ {*}$counts]
    if {$total > [most resarray.total]} {
        fail $who "-units {${-units}} makes $total strips, over [most resarray.total], the most strips of an array"
    }
    set odd [llength [lsearch -all [lmap c $counts {expr {$c % 2}}] 1]]
    if {$odd > 1} {
        fail $who "-units {${-units}}: $odd resistors have an odd strip count, and a common-centroid row takes at most one"
    }
    set ports {}
    set inner {}
    foreach c $counts k [range [llength $counts]] {
        set r r[expr {$k + 1}]
        lappend ports ${r}a ${r}b
        for {set i 1} {$i < $c} {incr i} {
            lappend inner ${r}_$i
        }
    }
    set net [check_nets $who [list {*}$ports vss] ${-nets} $inner vss $ports]

    # ORDER AND NETS
    # Strip ends: each resistor's strips in x order are joined top, bottom,
    # top and so on; its first strip's bottom is end a and the free end of
    # its last strip is end b. An end on the ring's net is no port of its
    # own.
    set order [list dummy {*}[centroid $counts] dummy]
    set ringnet [dict get $net vss]
    set ports [lsearch -all -inline -not -exact [dict values $net] $ringnet]
    lappend ports $ringnet
    set ends {}
    set seen {}
    foreach group $order position [range [llength $order]] {
        if {$group eq "dummy"} {
            lappend ends [list $ringnet $ringnet]
            continue
        }
        set r r[expr {$group + 1}]
        set n [lindex $counts $group]
        dict incr seen $group
        set i [expr {[dict get $seen $group] - 1}]
        set below [expr {$i == 0 ? "${r}a" : ($i % 2 ? "${r}_[expr {$i + 1}]" : "${r}_$i")}]
        set above [expr {$i % 2 ? "${r}_$i" : "${r}_[expr {$i + 1}]"}]
        if {$i == $n - 1} {
            if {$i % 2} {
                set below ${r}b
            } else {
                set above ${r}b
            }
        }
        set below [expr {[dict exists $net $below] ? [dict get $net $below] : $below}]
        set above [expr {[dict exists $net $above] ? [dict get $net $above] : $above}]
        lappend ends [list $below $above]
    }

    cell $name {
        set lines [resdraw $W $L $order $ends $ports $ringnet]
        views $who $name $ports $lines
    }
    return $name
}

# Paint the strips, stubs, tracks and ring; returns the subcircuit lines
proc lp::resdraw {W L order ends ports ringnet} {
    variable res
    variable at {0 0}
    dict with res {}
    set body [expr {$L - $extra}]
    set pitch [expr {$W + $space}]
    set n [llength $order]
    set via [r via.1a]
    set half [expr {$via / 2}]
    set over [expr {[r met1.5] + $half}]
    set mconinset [expr {($W - [r mcon.1]) / 2}]
    set xlast [expr {($n - 1) * $pitch + $W}]
    set xport [expr {$xlast + $portrun}]

    # STRIPS AND HEADS
    foreach k [range $n] {
        set x0 [expr {$k * $pitch}]
        set x1 [expr {$x0 + $W}]
        P xhrpoly $x0 0 $x1 $body
        foreach {y0 y1} [list -$head 0 $body [expr {$body + $head}]] {
            P xpc $x0 $y0 $x1 $y1
            P locali $x0 $y0 $x1 $y1
            P mcon [expr {$x0 + $mconinset}] [expr {$y0 + 200}] [expr {$x1 - $mconinset}] [expr {$y1 - 200}]
            P metal1 $x0 $y0 $x1 $y1
        }
    }

    # TRACKS
    # A net's strip ends on one side share one track
    set tracks {top {} bottom {}}
    foreach pair $ends k [range $n] {
        if {[lindex $order $k] eq "dummy"} continue
        foreach net $pair side {bottom top} {
            dict set tracks $side $net [concat [expr {[dict exists $tracks $side $net] ? [dict get $tracks $side $net] : {}}] $k]
        }
    }
    set stubtop [expr {$body + $head}]
    set ytop $stubtop
    set ybottom -$head
    set joins {}
    foreach side {top bottom} {
        set t 0
        dict for {net columns} [dict get $tracks $side] {
            set offset [expr {$head + $trackgap + $t * $trackpitch}]
            set yc [expr {$side eq "top" ? $body + $offset : -$offset}]
            set xs [lmap k $columns {expr {$k * $pitch + $W / 2}}]
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - $half - [r via.5a]}]
            set port [expr {$net in $ports && $net ne $ringnet}]
            set x1 [expr {$port ? $xport : [tcl::mathfunc::max {*}$xs] + $half + [r via.5a]}]
            P metal2 $x0 [expr {$yc - $half}] $x1 [expr {$yc + $half}]
            foreach k $columns xc $xs {
                set s0 [expr {$k * $pitch}]
                if {$side eq "top"} {
                    P metal1 $s0 $stubtop [expr {$s0 + $W}] [expr {$yc + $over}]
                } else {
                    P metal1 $s0 [expr {$yc - $over}] [expr {$s0 + $W}] -$head
                }
                P via1 [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
            }
            if {$net eq $ringnet} {
                lappend joins [list $x0 $yc]
            }
            if {$port} {
                box values [u [expr {$xport - $via}]] [u [expr {$yc - $half}]] [u $xport] [u [expr {$yc + $half}]]
                label $net c metal2
            }
            set ytop [expr {max($ytop, $yc + $over)}]
            set ybottom [expr {min($ybottom, $yc - $over)}]
            incr t
        }
    }

    # RING
    # The dummies' stubs run through both channels into the ring's strap.
    set inner [list -$margin [expr {$ybottom - $trackgap}] [expr {$xport + $margin}] [expr {$ytop + $trackgap}]]
    set ring [loop ptap $ringnet $inner]
    lassign [lindex [dict get $ring tracks] 0] - - - strap0 strap1
    lassign [lindex [dict get $ring tracks] 1] - - - base0 base1
    foreach k [list 0 [expr {$n - 1}]] {
        set s0 [expr {$k * $pitch}]
        P metal1 $s0 $stubtop [expr {$s0 + $W}] $strap1
        P metal1 $s0 $base0 [expr {$s0 + $W}] -$head
    }

    # A track on the ring's net runs left to a via on the ring's left side,
    # so the net has one label and one port
    set xc [expr {([lindex [dict get $ring box] 0] + [lindex $inner 0]) / 2}]
    foreach join $joins {
        lassign $join x0 yc
        P metal2 [expr {$xc - $half - [r via.5a]}] [expr {$yc - $half}] $x0 [expr {$yc + $half}]
        P via1 [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
    }

    box values [u [lindex $inner 0]] [u $strap0] [u [expr {[lindex $inner 0] + 340}]] [u $strap1]
    label $ringnet c metal1
    foreach net $ports index [range [llength $ports]] {
        findlabel $net
        port make [expr {$index + 1}]
    }

    # SUBCIRCUIT
    set model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f [expr {$W / 1000.0}]]]
    set l [format %g [expr {$L / 1000.0}]]
    set lines {}
    set count {}
    foreach group $order pair $ends {
        set label [expr {$group eq "dummy" ? "dummy" : "r[expr {$group + 1}]"}]
        dict incr count $label
        lappend lines "x${label}_[dict get $count $label] [join $pair] $ringnet $model l=$l"
    }
    return $lines
}
