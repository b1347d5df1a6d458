# One diffusion strip of gate fingers with shared source and drain. Sizes are
# in nm from here on, with the origin at the lower left corner of the
# diffusion. Fingers whose gate is the top gate net reach a poly strap above
# the strip, the others one below; each source or drain column runs in local
# interconnect to a metal1 rail on the side that lists its net. An end dummy
# ties its gate to the outer column: the left one above, the right one below,
# where no gate strap passes. An inner net joins two fingers in series through
# the diffusion alone and has no column.

proc lp::row {args} {
    set who lp::row
    set o [options $who {
        -device {} -w {} -l {} -fingers {} -sd {} -topgate {} -bottomgate {}
        -top {} -bottom {} -inner {} -origin {0 0}
    } $args]
    dict with o {}
    variable device
    variable track
    variable trackspace
    variable strap
    set layers $device(${-device})
    set W ${-w}
    set L ${-l}
    set fingers ${-fingers}
    set sd ${-sd}
    set nf [llength $fingers]
    lassign ${-origin} ox oy
    variable at [list $ox $oy]

    if {[llength $sd] != $nf + 1} {
        fail $who "[llength $sd] source and drain nets for $nf fingers"
    }
    foreach net $sd k [range [llength $sd]] {
        if {$net in ${-inner}} {
            if {$k == 0 || $k == $nf} {
                fail $who "inner net $net is on an outer column"
            }
        } elseif {$net ni ${-top} && $net ni ${-bottom}} {
            fail $who "net $net has no rail"
        }
    }
    foreach finger $fingers k [range $nf] {
        lassign $finger name gate
        if {$name eq "dummy"} {
            if {$k != 0 && $k != $nf - 1} {
                fail $who "dummy finger $k is not at an end of the row"
            }
            if {$k == 0 && $gate ne [lindex $sd 0]} {
                fail $who "left dummy gate $gate is not on the outer net [lindex $sd 0]"
            }
            if {$k == $nf - 1 && $gate ne [lindex $sd end]} {
                fail $who "right dummy gate $gate is not on the outer net [lindex $sd end]"
            }
        } elseif {$gate ne ${-topgate} && $gate ne ${-bottomgate}} {
            fail $who "finger $k gate $gate is on neither gate strap"
        }
    }

    # PITCHES
    set contact [r licon.1]
    set togate [r licon.11]
    set edge [r licon.5c]
    set gap [expr {2 * $togate + $contact}]
    set endwidth [expr {$edge + $contact + $togate}]
    set pitch [expr {$L + $gap}]
    set dx1 [expr {$endwidth + ($nf - 1) * $pitch + $L + $togate + $contact + $edge}]
    set endcap [r poly.8]
    # Straps, gate contacts and rails stand off the strip by these offsets,
    # above its top edge at W or below its bottom edge at 0
    set strapy0 [expr {$endcap + [r poly.2]}]
    set strapy1 [expr {$strapy0 + $strap}]
    set pcy [expr {($strapy0 + $strapy1) / 2}]
    set half [expr {$contact / 2}]
    set trackhalf [expr {$track / 2}]
    set railstart [expr {$pcy + $trackhalf + $trackspace}]
    set rightpc [expr {$dx1 + [r licon.9]}]
    set leftpc [expr {-[r licon.9] - $contact}]
    set xr [expr {$rightpc + $contact + [r licon.8a]}]
    set tieinner [r licon.9]

    set gx [list k "expr {$endwidth + \$k * $pitch}"]
    set cx [list j "expr {\$j == 0 ? $edge : $endwidth + (\$j - 1) * $pitch + $L + $togate}"]

    # DIFFUSION AND GATES
    P [dict get $layers diff] 0 0 $dx1 $W
    set devices {}
    set topx {}
    set bottomx {}
    foreach finger $fingers k [range $nf] {
        lassign $finger name gate
        set x0 [apply $gx $k]
        set x1 [expr {$x0 + $L}]
        lappend devices [list $name $gate [lindex $sd $k] [lindex $sd [expr {$k + 1}]]]
        if {$name eq "dummy" && $k == 0} {
            set c0 [apply $cx 0]
            P poly $x0 -$endcap $x1 [expr {$W + $tieinner + $contact + [r licon.8a]}]
            P poly [expr {$c0 - [r licon.8]}] [expr {$W + $tieinner - [r licon.8a]}] \
                $x1 [expr {$W + $tieinner + $contact + [r licon.8a]}]
            P polycont $c0 [expr {$W + $tieinner}] [expr {$c0 + $contact}] [expr {$W + $tieinner + $contact}]
        } elseif {$name eq "dummy"} {
            set c0 [apply $cx $nf]
            P poly $x0 [expr {-$tieinner - $contact - [r licon.8a]}] $x1 [expr {$W + $endcap}]
            P poly $x0 [expr {-$tieinner - $contact - [r licon.8a]}] \
                [expr {$c0 + $contact + [r licon.8]}] [expr {-$tieinner + [r licon.8a]}]
            P polycont $c0 [expr {-$tieinner - $contact}] [expr {$c0 + $contact}] -$tieinner
        } elseif {$gate eq ${-topgate}} {
            P poly $x0 -$endcap $x1 [expr {$W + $strapy1}]
            lappend topx $x0
        } else {
            P poly $x0 -$strapy1 $x1 [expr {$W + $endcap}]
            lappend bottomx $x1
        }
        P [dict get $layers gate] $x0 0 $x1 $W
    }

    # GATE STRAPS
    set tracks {}
    set ymax [expr {$W + $tieinner + $contact + [r li.5]}]
    set ymin [expr {-$tieinner - $contact - [r li.5]}]
    if {[llength $topx]} {
        P poly [tcl::mathfunc::min {*}$topx] [expr {$W + $strapy0}] $xr [expr {$W + $strapy1}]
        gatecontact $rightpc [expr {$W + $pcy - $half}]
        lappend tracks [list ${-topgate} [expr {$rightpc - [r met1.5]}] $xr \
            [expr {$W + $pcy - $trackhalf}] [expr {$W + $pcy + $trackhalf}]]
        set ymax [expr {$W + $pcy + $trackhalf}]
    }
    if {[llength $bottomx]} {
        P poly [expr {$leftpc - [r licon.8a]}] -$strapy1 [tcl::mathfunc::max {*}$bottomx] -$strapy0
        gatecontact $leftpc [expr {-$pcy - $half}]
        lappend tracks [list ${-bottomgate} [expr {$leftpc - [r met1.5]}] $xr \
            [expr {-$pcy - $trackhalf}] [expr {-$pcy + $trackhalf}]]
        set ymin [expr {-$pcy - $trackhalf}]
    }

    # RAILS
    set railpitch [expr {$track + $trackspace}]
    set railc {}
    foreach net ${-top} i [range [llength ${-top}]] {
        if {$net eq ""} continue
        set y0 [expr {$W + $railstart + $i * $railpitch}]
        dict set railc $net [expr {$y0 + $trackhalf}]
        set ymax [expr {$y0 + $track}]
    }
    foreach net ${-bottom} i [range [llength ${-bottom}]] {
        if {$net eq ""} continue
        set y1 [expr {-$railstart - $i * $railpitch}]
        dict set railc $net [expr {$y1 - $trackhalf}]
        set ymin [expr {$y1 - $track}]
    }

    # COLUMNS
    set left {}
    for {set j 0} {$j <= $nf} {incr j} {
        set net [lindex $sd $j]
        if {$net in ${-inner}} {
            continue
        }
        set x0 [apply $cx $j]
        set x1 [expr {$x0 + $contact}]
        P [dict get $layers contact] $x0 $edge $x1 [expr {$W - $edge}]
        set yc [dict get $railc $net]
        if {$yc > 0} {
            set y0 [expr {$edge - [r li.5]}]
            set y1 [expr {$yc + $half}]
        } else {
            set y0 [expr {$yc - $half}]
            set y1 [expr {$W - $edge + [r li.5]}]
        }
        if {$j == 0 && [lindex $fingers 0 0] eq "dummy"} {
            set y1 [expr {max($y1, $W + $tieinner + $contact + [r li.5])}]
        }
        if {$j == $nf && [lindex $fingers end 0] eq "dummy"} {
            set y0 [expr {min($y0, -$tieinner - $contact - [r li.5])}]
        }
        P locali $x0 $y0 $x1 $y1
        P mcon $x0 [expr {$yc - $half}] $x1 [expr {$yc + $half}]
        if {![dict exists $left $net]} {
            dict set left $net [expr {$x0 - [r met1.5]}]
        }
    }
    # A rail whose net has no column in this row is left out
    dict for {net yc} $railc {
        if {[dict exists $left $net]} {
            lappend tracks [list $net [dict get $left $net] $xr \
                [expr {$yc - $trackhalf}] [expr {$yc + $trackhalf}]]
        }
    }

    variable at {0 0}
    set shifted {}
    foreach t $tracks {
        lassign $t net x0 x1 y0 y1
        lappend shifted [list $net [expr {$x0 + $ox}] [expr {$x1 + $ox}] [expr {$y0 + $oy}] [expr {$y1 + $oy}]]
    }
    set xl [expr {min(0, $leftpc - [r licon.8a])}]
    return [dict create devices $devices tracks $shifted \
        box [list [expr {$xl + $ox}] [expr {$ymin + $oy}] [expr {$xr + $ox}] [expr {$ymax + $oy}]] \
        diff [list $ox $oy [expr {$dx1 + $ox}] [expr {$W + $oy}]]]
}
