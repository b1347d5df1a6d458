# Joins the metal1 tracks of each net with one metal2 column right of the
# cell, and makes the column the net's port.

proc lp::bus {tracks nets xstart} {
    set columns [busdraw $tracks $nets $xstart]
    set xend $xstart
    foreach net $nets index [range [llength $nets]] {
        lassign [dict get $columns $net] xb y0 y1
        box values [u $xb] [u $y0] [u [expr {$xb + [r via.1a]}]] [u $y1]
        label $net c metal2
        port make [expr {$index + 1}]
        set xend [expr {$xb + [r via.1a]}]
    }
    return $xend
}

# The bus without labels; returns each net's column {x y0 y1}
proc lp::busdraw {tracks nets xstart} {
    variable buspitch
    variable at {0 0}
    set via [r via.1a]
    set over [r via.5a]
    set half [expr {$via / 2}]
    set columns {}
    foreach net $nets index [range [llength $nets]] {
        set xb [expr {$xstart + $index * $buspitch}]
        set ys {}
        foreach t $tracks {
            lassign $t tnet x0 x1 y0 y1
            if {$tnet ne $net} continue
            set yc [expr {($y0 + $y1) / 2}]
            P metal1 $x0 $y0 [expr {$xb + $via + $over}] $y1
            P via1 $xb [expr {$yc - $half}] [expr {$xb + $via}] [expr {$yc + $half}]
            lappend ys $yc
        }
        if {![llength $ys]} {
            fail lp::bus "net $net has no track"
        }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - $half - $over}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + $half + $over}]
        P metal2 $xb $y0 [expr {$xb + $via}] $y1
        dict set columns $net [list $xb $y0 $y1]
    }
    foreach t $tracks {
        if {[lindex $t 0] ni $nets} {
            fail lp::bus "track of net [lindex $t 0] is not on the bus"
        }
    }
    return $columns
}

# Poly contact with its local interconnect and mcon, lower left at x y
proc lp::gatecontact {x y} {
    set c [r licon.1]
    P polycont $x $y [expr {$x + $c}] [expr {$y + $c}]
    P locali [expr {$x - [r li.5]}] [expr {$y - 40}] [expr {$x + $c + [r li.5]}] [expr {$y + $c + 40}]
    P mcon $x $y [expr {$x + $c}] [expr {$y + $c}]
}
