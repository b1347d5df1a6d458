# Differential pair on shared diffusion. A unit is two fingers of one side
# around its drain, with the tail on both outer columns, so units abut on the
# tail. -style abba puts the units ABBA repeated in one row; -style centroid
# spreads them over an even number of rows, two unless -rows says more, each
# row the one above it swapped.

proc lp::pair {name args} {
    set who lp::pair
    set o [options $who {
        -style abba -device pfet_01v8_lvt -w 2 -l 1 -fingers 4 -rows {} -nets {} -kit sky130
    } $args]
    dict with o {}

    # INPUT CHECKS
    check_kit $who ${-kit}
    check_name $who $name
    if {${-style} ni {abba centroid}} {
        fail $who "-style ${-style} is not abba or centroid"
    }
    lassign [check_devsize $who ${-device} ${-w} ${-l}] W L
    set nf [check_count $who -fingers ${-fingers}]
    check_most $who -fingers $nf [most pair.fingers] "the most fingers a side of a pair"
    if {$nf % 4} {
        fail $who "-fingers $nf: the ${-style} style places a multiple of 4 fingers a side"
    }
    set nrows [expr {${-style} eq "abba" ? 1 : 2}]
    if {${-rows} ne ""} {
        set nrows [check_count $who -rows ${-rows}]
        check_most $who -rows $nrows [most pair.rows] "the most rows of a pair"
        if {${-style} eq "abba" && $nrows != 1} {
            fail $who "-rows $nrows: the abba style places one row"
        }
        if {${-style} eq "centroid" && ($nrows % 2 || $nf % $nrows || ($nf / $nrows) % 2)} {
            fail $who "-rows $nrows: the centroid style takes an even number of rows, each with an even share of the $nf units"
        }
    }
    variable device
    set n [expr {[dict get $device(${-device}) well] eq "nwell"}]
    set ports [expr {$n ? {da db ga gb tail} : {da db ga gb tail vss}}]
    set net [check_nets $who $ports ${-nets}]

    # UNIT ORDER
    if {${-style} eq "abba"} {
        set rows [list [abba $nf]]
    } else {
        set upper [abba [expr {$nf / $nrows}]]
        set rows {}
        for {set k 0} {$k < $nrows} {incr k} {
            lappend rows [expr {$k % 2 ? [string map {A B B A} $upper] : $upper}]
        }
    }

    # NETS
    set tail [dict get $net tail]
    set bulk [dict get $net [expr {$n ? "tail" : "vss"}]]
    set ports [dict values $net]
    set gate [list A [dict get $net ga] B [dict get $net gb]]
    set drain [list A [dict get $net da] B [dict get $net db]]

    variable trackspace
    cell $name {
        set tracks {}
        set lines {}
        set count {}
        set y 0
        set boxes {}
        foreach order $rows {
            set fingers [list [list dummy $tail]]
            set sd [list $tail $tail]
            foreach unit [split $order ""] {
                lappend fingers [list $unit [dict get $gate $unit]] [list $unit [dict get $gate $unit]]
                lappend sd [dict get $drain $unit] $tail
            }
            lappend fingers [list dummy $tail]
            lappend sd $tail
            set row [row -device ${-device} -w $W -l $L -fingers $fingers -sd $sd \
                -topgate [dict get $gate A] -bottomgate [dict get $gate B] \
                -top [list [dict get $drain A] $tail] -bottom [list [dict get $drain B]] -origin [list 0 $y]]
            lappend tracks {*}[dict get $row tracks]
            lappend boxes [dict get $row box] [dict get $row diff]
            foreach d [dict get $row devices] {
                lappend lines [instance $d $tail $bulk count]
            }
            lassign [dict get $row box] x0 y0 x1 y1
            set y [expr {$y0 - $trackspace - ($y1 - $y)}]
        }
        finish $who $name ${-device} $W $L $boxes $tracks $bulk $ports $lines
    }
    return $name
}
