# Array of unit cap_mim_m3_1 capacitors. Units sit in rows with a routing
# channel below each row. All units share one metal3 bottom plate. Each
# unit's metal4 top plate, over a full array of top-plate contacts, drops a
# stub into the channel below: capacitor 1 meets its metal4 bus there, and
# capacitor 2 lands on a via4 to its metal5 bus over the same channel. The
# buses join metal4 and metal5 spines right of the array. Dummy units tie
# their top plate to the bottom plate through via3 in the channel.

namespace eval lp {
    variable mim {
        columngap 1500 channel 4500 plateinset 200 contactinset 300
        stub 1000 pad 1600 via 1300 landing 1500 bus 1000 busy 3300 sheet 1000
        spine 1600 spinegap 1000 spinepitch 3000
    }
}

proc lp::mimarray {name args} {
    set who lp::mimarray
    set o [options $who {-nx 2 -ny 2 -size 10 -ratio 1 -dummies 1 -nets {} -kit sky130} $args]
    dict with o {}

    # INPUT CHECKS
    check_kit $who ${-kit}
    check_name $who $name
    set nx [check_count $who -nx ${-nx}]
    check_most $who -nx $nx [most mimarray.nx] "the most units across an array"
    set ny [check_count $who -ny ${-ny}]
    check_most $who -ny $ny [most mimarray.ny] "the most units up an array"
    set U [check_size $who -size ${-size}]
    if {$U < 2000 || $U > 30000} {
        fail $who "-size ${-size} is outside the unit range 2 to 30 um"
    }
    if {${-dummies} ni {0 1}} {
        fail $who "-dummies ${-dummies} is not 0 or 1"
    }
    check_list $who -ratio ${-ratio}
    if {[llength ${-ratio}] < 1 || [llength ${-ratio}] > 2} {
        fail $who "-ratio {${-ratio}} names neither one nor two capacitors"
    }
    # A term over the largest array's units can't divide any array
    set parts 0
    foreach n ${-ratio} {
        check_count $who -ratio $n
        check_most $who -ratio $n [expr {[most mimarray.nx] * [most mimarray.ny]}] "the most units of an array"
        incr parts $n
    }
    set total [expr {$nx * $ny}]
    if {$total % $parts} {
        fail $who "-ratio {${-ratio}} does not divide the $nx by $ny array of $total units"
    }
    set counts [lmap n ${-ratio} {expr {$n * $total / $parts}}]
    set odd [llength [lsearch -all [lmap c $counts {expr {$c % 2}}] 1]]
    if {$odd > ($total % 2)} {
        fail $who "-ratio {${-ratio}} on $nx by $ny gives [join $counts :] units, which no common-centroid order places"
    }
    set ports [expr {[llength $counts] == 1 ? {top bottom} : {top1 top2 bottom}}]
    set ports [dict values [check_nets $who $ports ${-nets}]]

    # PLACEMENT
    set grid [centroidgrid $nx $ny $counts]
    if {${-dummies}} {
        set framed {}
        set blank [lrepeat [expr {$nx + 2}] dummy]
        lappend framed $blank
        foreach row $grid {
            lappend framed [list dummy {*}$row dummy]
        }
        lappend framed $blank
        set grid $framed
    }
    set tops [lrange $ports 0 end-1]

    variable mim
    cell $name {
        set lines [mimdraw $grid $U $tops [lindex $ports end]]
        views $who $name $ports $lines
    }
    return $name
}

# Paint the array; returns the subcircuit lines, one a unit
proc lp::mimdraw {grid U tops bottom} {
    variable mim
    variable at {0 0}
    dict with mim {}
    set px [expr {$U + $columngap}]
    set py [expr {$U + $channel}]
    set nrows [llength $grid]
    set ncols [llength [lindex $grid 0]]
    set xend [expr {($ncols - 1) * $px + $U}]
    set yend [expr {$nrows * $py}]
    set half [expr {$pad / 2}]
    set inner [expr {$via / 2}]

    # BOTTOM PLATE
    P metal3 -$sheet 0 [expr {$xend + $sheet}] [expr {$yend + $sheet}]
    box values [u [expr {-$sheet}]] [u 0] [u 0] [u $yend]
    label $bottom c metal3

    # UNITS
    set lines {}
    set count {}
    set buses {}
    foreach row $grid j [range $nrows] {
        set y0 [expr {$j * $py + $channel}]
        set yl [expr {$y0 - $landing}]
        set ya [expr {$y0 - $busy}]
        foreach entry $row i [range $ncols] {
            set x0 [expr {$i * $px}]
            set xc [expr {$x0 + $U / 2}]
            P mimcap $x0 $y0 [expr {$x0 + $U}] [expr {$y0 + $U}]
            P mimcc [expr {$x0 + $contactinset}] [expr {$y0 + $contactinset}] \
                [expr {$x0 + $U - $contactinset}] [expr {$y0 + $U - $contactinset}]
            P metal4 [expr {$x0 + $plateinset}] [expr {$y0 + $plateinset}] \
                [expr {$x0 + $U - $plateinset}] [expr {$y0 + $U - $plateinset}]
            set s0 [expr {$xc - $stub / 2}]
            set s1 [expr {$xc + $stub / 2}]
            if {$entry eq "dummy"} {
                set net $bottom
                P metal4 $s0 [expr {$yl - $half}] $s1 [expr {$y0 + $plateinset}]
                P metal4 [expr {$xc - $half}] [expr {$yl - $half}] [expr {$xc + $half}] [expr {$yl + $half}]
                P via3 [expr {$xc - $inner}] [expr {$yl - $inner}] [expr {$xc + $inner}] [expr {$yl + $inner}]
            } elseif {$entry == 0} {
                set net [lindex $tops 0]
                P metal4 $s0 [expr {$ya - $bus / 2}] $s1 [expr {$y0 + $plateinset}]
                dict lappend buses 0,$j $xc
            } else {
                set net [lindex $tops 1]
                P metal4 $s0 [expr {$yl - $half}] $s1 [expr {$y0 + $plateinset}]
                P metal4 [expr {$xc - $half}] [expr {$yl - $half}] [expr {$xc + $half}] [expr {$yl + $half}]
                P via4 [expr {$xc - $inner}] [expr {$yl - $inner}] [expr {$xc + $inner}] [expr {$yl + $inner}]
                dict lappend buses 1,$j $xc
            }
            set label [expr {$entry eq "dummy" ? "dummy" : "c[expr {$entry + 1}]"}]
            dict incr count $label
            set w [format %g [expr {$U / 1000.0}]]
            lappend lines "x${label}_[dict get $count $label] $net $bottom sky130_fd_pr__cap_mim_m3_1 w=$w l=$w"
        }
    }

    # BUSES AND SPINES
    set spinex [expr {$xend + $sheet + $spinegap}]
    foreach k [range [llength $tops]] {
        set layer [expr {$k ? "metal5" : "metal4"}]
        set x0 [expr {$spinex + $k * $spinepitch}]
        set x1 [expr {$x0 + $spine}]
        set ys {}
        dict for {key xs} $buses {
            lassign [split $key ,] group j
            if {$group != $k} continue
            set y0 [expr {$j * $py + $channel}]
            set yc [expr {$k ? $y0 - $landing : $y0 - $busy}]
            set width [expr {$k ? $pad : $bus}]
            P $layer [expr {[tcl::mathfunc::min {*}$xs] - $width / 2}] [expr {$yc - $width / 2}] \
                $x1 [expr {$yc + $width / 2}]
            lappend ys [expr {$yc - $width / 2}] [expr {$yc + $width / 2}]
        }
        P $layer $x0 [tcl::mathfunc::min {*}$ys] $x1 [tcl::mathfunc::max {*}$ys]
        label [lindex $tops $k] c $layer
    }
    foreach index [range [expr {[llength $tops] + 1}]] net [list {*}$tops $bottom] {
        findlabel $net
        port make [expr {$index + 1}]
    }
    return $lines
}
