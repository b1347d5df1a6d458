# A block: columns of parts inside one guard ring. A part is one matched
# array of rows, such as a mirror or the fingers of one device, and the
# record names its box so that the checker matches only within it. Rows stack
# upward with a tap strip between parts and, inside a part, after every
# `taps` rows, so that every diffusion stays within the latch-up reach of a
# tap. Each column has its own port bus on its right; a net other than the
# ring's may sit in one column only.

namespace eval lp {
    variable columngap 1000
}

# A part of one device: units of two fingers around the drain, with the
# source on the outer columns and a dummy on the source at each end
proc lp::unitpart {args} {
    set who lp::unitpart
    set o [options $who {
        -device {} -w {} -l {} -units 1 -name {} -gate {} -drain {} -source {} -bulk {}
    } $args]
    dict with o {}
    lassign [check_devsize $who ${-device} ${-w} ${-l}] W L
    set units [check_count $who -units ${-units}]
    check_most $who -units $units [most unitpart.units] "the most units of a unit part"
    check_net $who -name ${-name}
    foreach option {-gate -drain -source -bulk} {
        check_net $who $option [set $option]
    }
    if {${-drain} eq ${-source}} {
        fail $who "-drain and -source are both ${-drain}"
    }
    set fingers [list [list dummy ${-source}]]
    set sd [list ${-source} ${-source}]
    for {set i 0} {$i < $units} {incr i} {
        lappend fingers [list ${-name} ${-gate}] [list ${-name} ${-gate}]
        lappend sd ${-drain} ${-source}
    }
    lappend fingers [list dummy ${-source}]
    lappend sd ${-source}
    set row [dict create device ${-device} w $W l $L fingers $fingers sd $sd \
        topgate ${-gate} bottomgate {} top [list ${-source}] bottom [list ${-drain}] \
        inner {} source ${-source} bulk ${-bulk}]
    return [dict create rows [list $row] taps 0]
}

# A part of one row as lp::row takes it, for fingers that no unit pattern
# describes, such as devices in series
proc lp::rowpart {args} {
    set who lp::rowpart
    set o [options $who {
        -device {} -w {} -l {} -fingers {} -sd {} -topgate {} -bottomgate {}
        -top {} -bottom {} -inner {} -source {} -bulk {}
    } $args]
    dict with o {}
    lassign [check_devsize $who ${-device} ${-w} ${-l}] W L
    foreach option {-source -bulk} {
        check_net $who $option [set $option]
    }
    foreach option {-fingers -sd -top -bottom -inner} {
        check_list $who $option [set $option]
    }
    set count [llength ${-fingers}]
    if {$count > [most rowpart.fingers]} {
        fail $who "-fingers lists $count fingers, over [most rowpart.fingers], the most fingers of a row part"
    }
    set row [dict create device ${-device} w $W l $L fingers ${-fingers} sd ${-sd} \
        topgate ${-topgate} bottomgate ${-bottomgate} top ${-top} bottom ${-bottom} \
        inner ${-inner} source ${-source} bulk ${-bulk}]
    return [dict create rows [list $row] taps 0]
}

# A ratioed mirror as a part, with its nets named: the reference drain and
# gate first, then each output, as lp::mirror numbers them
proc lp::mirrorpart {args} {
    set who lp::mirrorpart
    set o [options $who {
        -device {} -w {} -l {} -units 1 -ratio 1 -rows 1 -drains {} -source {} -taps 0
    } $args]
    dict with o {}
    lassign [check_devsize $who ${-device} ${-w} ${-l}] W L
    set grid [mirrorgrid $who ${-units} ${-ratio} ${-rows}]
    check_list $who -drains ${-drains}
    set groups [expr {[llength ${-ratio}] + 1}]
    if {[llength ${-drains}] != $groups} {
        fail $who "-drains {${-drains}} names [llength ${-drains}] nets for $groups groups"
    }
    foreach net ${-drains} {
        check_net $who -drains $net
    }
    check_net $who -source ${-source}
    if {[llength [lsort -unique [list {*}${-drains} ${-source}]]] != $groups + 1} {
        fail $who "-drains {${-drains}} and -source ${-source} repeat a net"
    }
    set part [mirrorrows ${-device} $W $L $grid ${-drains} ${-source}]
    dict set part taps [check_taps $who ${-taps}]
    return $part
}

# A tap spacing: 0 for none, else a count of rows
proc lp::check_taps {who value} {
    if {$value ne "0"} {
        check_count $who -taps $value
        check_most $who -taps $value [most mirror.rows] "the most rows of a mirror"
    }
    return $value
}

# Depth of a row's box below its diffusion, as lp::row draws it
proc lp::rowdepth {spec} {
    variable track
    variable trackspace
    variable strap
    set pcy [expr {[r poly.8] + [r poly.2] + $strap / 2}]
    set depth [expr {[r licon.9] + [r licon.1] + [r li.5]}]
    foreach finger [dict get $spec fingers] {
        lassign $finger name gate
        if {$name ne "dummy" && $gate ne [dict get $spec topgate]} {
            set depth [expr {max($depth, $pcy + $track / 2)}]
        }
    }
    set railstart [expr {$pcy + $track / 2 + $trackspace}]
    foreach net [dict get $spec bottom] i [range [llength [dict get $spec bottom]]] {
        if {$net ne ""} {
            set depth [expr {$railstart + $i * ($track + $trackspace) + $track}]
        }
    }
    return $depth
}

# Rows of a part drawn upward from x, the lowest box bottom at level; returns
# tracks, boxes, diffusions, subcircuit lines, the spans {y0 y1} left for tap
# strips and the top of the last box. Subcircuit counts carry on through
# count.
proc lp::stack {part x level {countvar {}}} {
    variable trackspace
    if {$countvar ne ""} {
        upvar 1 $countvar count
    } else {
        set count {}
    }
    set taps [expr {[dict exists $part taps] ? [dict get $part taps] : 0}]
    set strip [expr {[r licon.1] + 2 * [r licon.7]}]
    set result [dict create tracks {} boxes {} diffs {} lines {} strips {}]
    set rows [dict get $part rows]
    foreach spec $rows k [range [llength $rows]] {
        if {$k > 0 && $taps > 0 && $k % $taps == 0} {
            dict lappend result strips [list [expr {$level + $trackspace}] [expr {$level + $trackspace + $strip}]]
            set level [expr {$level + 2 * $trackspace + $strip}]
        } elseif {$k > 0} {
            set level [expr {$level + $trackspace}]
        }
        set y [expr {$level + [rowdepth $spec]}]
        set row [row -device [dict get $spec device] -w [dict get $spec w] -l [dict get $spec l] \
            -fingers [dict get $spec fingers] -sd [dict get $spec sd] \
            -topgate [dict get $spec topgate] -bottomgate [dict get $spec bottomgate] \
            -top [dict get $spec top] -bottom [dict get $spec bottom] \
            -inner [dict get $spec inner] -origin [list $x $y]]
        lassign [dict get $row box] x0 y0 x1 y1
        if {$y0 != $level} {
            error "lp::stack: row $k reaches [expr {($y - $y0) / 1000.0}] um below its diffusion, not [expr {($y - $level) / 1000.0}] um as lp::rowdepth has it"
        }
        dict lappend result tracks {*}[dict get $row tracks]
        dict lappend result boxes [dict get $row box] [dict get $row diff]
        dict lappend result diffs [dict get $row diff]
        set model sky130_fd_pr__[dict get $spec device]
        set size "w=[format %g [expr {[dict get $spec w] / 1000.0}]] l=[format %g [expr {[dict get $spec l] / 1000.0}]]"
        foreach d [dict get $row devices] {
            set line [instance $d [dict get $spec source] [dict get $spec bulk] count]
            dict lappend result lines "[join $line] $model $size"
        }
        set level $y1
    }
    dict set result top $level
    return $result
}

proc lp::block {name args} {
    set who lp::block
    set o [options $who {-columns {} -ring ptap -net {} -ports {} -kit sky130} $args]
    dict with o {}

    # INPUT CHECKS
    check_kit $who ${-kit}
    check_name $who $name
    check_ringtype $who -ring ${-ring}
    check_net $who -net ${-net}
    check_list $who -columns ${-columns}
    check_list $who -ports ${-ports}
    if {![llength ${-columns}]} {
        fail $who "-columns is empty"
    }
    set fingers 0
    foreach column ${-columns} c [range [llength ${-columns}]] {
        if {[catch {llength $column} n] || $n == 0} {
            fail $who "column $c holds no part"
        }
        foreach part $column {
            if {[catch {dict get $part rows} rows] || ![llength $rows]} {
                fail $who "column $c holds a part with no rows: $part"
            }
            foreach row $rows {
                if {[catch {llength [dict get $row fingers]} count]} {
                    fail $who "column $c holds a row with no fingers: $row"
                }
                incr fingers $count
            }
        }
    }
    if {$fingers > [most block.fingers]} {
        fail $who "-columns hold $fingers fingers, over [most block.fingers], the most fingers of a block"
    }
    foreach net ${-ports} {
        check_net $who -ports $net
    }
    if {[llength [lsort -unique ${-ports}]] != [llength ${-ports}]} {
        fail $who "-ports {${-ports}} names a net twice"
    }
    if {${-net} ni ${-ports}} {
        fail $who "-net ${-net} is not in -ports {${-ports}}"
    }

    variable trackspace
    variable ringgap
    variable columngap
    variable buspitch
    set strip [expr {[r licon.1] + 2 * [r licon.7]}]
    set overhang [expr {[r licon.9] + [r licon.1] + [r licon.8a]}]
    set bulk ${-net}
    cell $name {
        # COLUMNS
        set count {}
        set lines {}
        set arrays {}
        set boxes {}
        set columns {}
        set owner {}
        set x $overhang
        foreach column ${-columns} c [range [llength ${-columns}]] {
            set level 0
            set tracks {}
            set strips {}
            set drawn {}
            foreach part $column i [range [llength $column]] {
                if {$i > 0} {
                    lappend strips [list [expr {$level + $trackspace}] [expr {$level + $trackspace + $strip}]]
                    set level [expr {$level + 2 * $trackspace + $strip}]
                }
                set rows [stack $part $x $level count]
                lappend tracks {*}[dict get $rows tracks]
                lappend drawn {*}[dict get $rows boxes]
                lappend strips {*}[dict get $rows strips]
                lappend lines {*}[dict get $rows lines]
                lappend arrays [outline [dict get $rows diffs]]
                set level [dict get $rows top]
            }
            lappend boxes {*}$drawn
            lassign [outline $drawn] x0 - x1 -

            # TAP STRIPS
            foreach span $strips {
                lassign $span y0 y1
                lappend tracks [tapstrip ${-ring} $bulk $x0 $x1 $y0 $y1]
            }

            # NETS
            set nets {}
            foreach t $tracks {
                set net [lindex $t 0]
                if {$net ni ${-ports}} {
                    fail $who "net $net of column $c is not in -ports {${-ports}}"
                }
                if {$net ne $bulk && [dict exists $owner $net] && [dict get $owner $net] != $c} {
                    fail $who "net $net sits in columns [dict get $owner $net] and $c"
                }
                dict set owner $net $c
                if {$net ni $nets} {
                    lappend nets $net
                }
            }
            set nets [lmap net ${-ports} {expr {$net in $nets ? $net : [continue]}}]
            set busx [expr {$x1 + 2 * [r met1.2]}]
            lappend columns [list $tracks $nets $busx]
            set busend [expr {$busx + ([llength $nets] - 1) * $buspitch + [r via.1a]}]
            set x [expr {$busend + $columngap + $overhang}]
        }

        # RING AND WELL
        lassign [outline $boxes] x0 y0 - y1
        set inner [list [expr {$x0 - $ringgap}] [expr {$y0 - $ringgap}] \
            [expr {$busend + $ringgap}] [expr {$y1 + $ringgap}]]
        set ring [guard ${-ring} $bulk $inner]

        # PORTS
        set placed {}
        foreach column $columns {
            lassign $column tracks nets busx
            if {$bulk in $nets} {
                lappend tracks {*}[dict get $ring tracks]
            }
            dict for {net bus} [busdraw $tracks $nets $busx] {
                if {![dict exists $placed $net]} {
                    dict set placed $net $bus
                }
            }
        }
        foreach net ${-ports} index [range [llength ${-ports}]] {
            if {![dict exists $placed $net]} {
                fail $who "port $net has no track in any column"
            }
            lassign [dict get $placed $net] xb y0 y1
            box values [u $xb] [u $y0] [u [expr {$xb + [r via.1a]}]] [u $y1]
            label $net c metal2
            port make [expr {$index + 1}]
        }
        views $who $name ${-ports} $lines $arrays
    }
    return $name
}

# A contacted tap strip from x0 to x1 between y0 and y1 with its metal1
# track; returns the track
proc lp::tapstrip {type net x0 x1 y0 y1} {
    variable ringtype
    variable track
    variable tappitch
    variable grid
    variable at {0 0}
    set layers [dict get $ringtype $type]
    set enclosure [r licon.7]
    set contact [r licon.1]
    P [dict get $layers tap] $x0 $y0 $x1 $y1

    # CONTACTS
    # One contact every tappitch rather than a full row. A strip carries only
    # the well's or the substrate's leakage, and a full row becomes a ladder
    # in Magic's resistance extraction that every bulk terminal of the part
    # reaches, which left thousands of resistors on vdd and vss.
    set c0 [expr {$x0 + $enclosure}]
    set c1 [expr {$x1 - $enclosure}]
    set count [expr {max(1, ($c1 - $c0 - $contact) / $tappitch + 1)}]
    set first [expr {$c0 + ($c1 - $c0 - ($count - 1) * $tappitch - $contact) / 2 / $grid * $grid}]
    for {set i 0} {$i < $count} {incr i} {
        set cx [expr {$first + $i * $tappitch}]
        foreach layer [list [dict get $layers contact] mcon] {
            P $layer $cx [expr {$y0 + $enclosure}] [expr {$cx + $contact}] [expr {$y1 - $enclosure}]
        }
    }

    set inset [expr {$enclosure - [r li.5]}]
    P locali [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    set m0 [expr {($y1 - $y0 - $track) / 2}]
    P metal1 $x0 [expr {$y0 + $m0}] $x1 [expr {$y1 - $m0}]
    return [list $net $x0 $x1 [expr {$y0 + $m0}] [expr {$y1 - $m0}]]
}
