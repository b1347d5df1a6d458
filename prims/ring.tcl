# Guard rings: a closed loop of tap diffusion with contacts, local
# interconnect, mcon and a metal1 strap. A p-tap ring sits in the substrate;
# an n-well ring carries its own n-well under the loop.

namespace eval lp {
    variable ringtype {
        ptap {tap psubdiff contact psubdiffcont well {}}
        nwell {tap nsubdiff contact nsubdiffcont well nwell}
    }
}

proc lp::check_ringtype {who option value} {
    variable ringtype
    if {![dict exists $ringtype $value]} {
        fail $who "$option $value is not one of [dict keys $ringtype]"
    }
}

proc lp::ring {name args} {
    set who lp::ring
    set o [options $who {-type ptap -box {0 0 10 5} -net {} -kit sky130} $args]
    dict with o {}

    # INPUT CHECKS
    check_kit $who ${-kit}
    check_name $who $name
    check_ringtype $who -type ${-type}
    if {[catch {llength ${-box}} count] || $count != 4} {
        fail $who "-box {${-box}} is not four numbers x0 y0 x1 y1"
    }
    set box {}
    foreach value ${-box} corner {x0 y0 x1 y1} {
        lappend box [check_coordinate $who "-box $corner" $value]
    }
    lassign $box x0 y0 x1 y1
    set inverted {}
    if {$x1 < $x0} {
        lappend inverted "x1 below x0"
    }
    if {$y1 < $y0} {
        lappend inverted "y1 below y0"
    }
    if {[llength $inverted]} {
        fail $who "-box {${-box}} is inverted, with [join $inverted { and }]"
    }
    check_holes $who ${-type} ${-box} $box
    set net ${-net}
    if {$net eq ""} {
        set net [expr {${-type} eq "ptap" ? "vss" : "vdd"}]
    }
    check_net $who -net $net

    cell $name {
        set top [lindex [dict get [loop ${-type} $net $box] tracks] 0]
        lassign $top net x0 x1 y0 y1
        variable at {0 0}
        P metal1 $x0 $y0 $x1 $y1
        label $net c metal1
        port make 1
        views $who $name $net {}
    }
    return $name
}

# Refuse a box, in nm, whose ring would break a rule on its inner holes.
# value is the box as the caller gave it, for the message.
proc lp::check_holes {who type value box} {
    variable grid
    variable implant
    lassign $box x0 y0 x1 y1
    set sides [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]

    # TAP
    set space [r diff/tap.3]
    if {[tcl::mathfunc::min {*}$sides] < $space} {
        fail $who "-box {$value} is under [expr {$space / 1000.0}] um across, the tap spacing of rule diff/tap.3"
    }

    # METAL1
    # The strap is narrower than the tap and centred on it, so its hole is
    # the box grown on each side.
    set margin [strapinset]
    set hole [expr {([lindex $sides 0] + 2 * $margin) * ([lindex $sides 1] + 2 * $margin)}]
    if {$hole < [r met1.7]} {
        set least [expr {$grid * int(ceil((sqrt([r met1.7]) - 2 * $margin) / $grid))}]
        fail $who "-box {$value} leaves a metal1 hole of [format %g [expr {$hole / 1e6}]] um2 inside the ring, under the [format %g [expr {[r met1.7] / 1e6}]] um2 of rule met1.7 (a square box needs [expr {$least / 1000.0}] um)"
    }

    # IMPLANT
    set rule [expr {$type eq "ptap" ? "psd.1" : "nsd.1"}]
    foreach side $sides {
        set gap [expr {$side - 2 * [dict get $implant enclosure]}]
        if {$gap > [dict get $implant closed] && $gap < [r $rule]} {
            fail $who "-box {$value} is [expr {$side / 1000.0}] um across, which leaves an implant gap of [expr {$gap / 1000.0}] um inside the ring, under the [expr {[r $rule] / 1000.0}] um of rule $rule"
        }
    }
}

# How far the metal1 strap of a ring stands in from the tap's edges, which
# is how far its inner edge stands outside the box
proc lp::strapinset {} {
    variable track
    set width [expr {[r licon.1] + 2 * [r licon.7]}]
    return [expr {($width - $track) / 2}]
}

# Paint a ring of the given type around a box in nm, outside it. Returns the
# metal1 tracks {net x0 x1 y0 y1} of its top and bottom sides and its outer
# box.
proc lp::loop {type net box} {
    variable ringtype
    variable at {0 0}
    set layers [dict get $ringtype $type]
    lassign $box bx0 by0 bx1 by1
    set enclosure [r licon.7]
    set contact [r licon.1]
    set width [expr {$contact + 2 * $enclosure}]
    set x0 [expr {$bx0 - $width}]
    set y0 [expr {$by0 - $width}]
    set x1 [expr {$bx1 + $width}]
    set y1 [expr {$by1 + $width}]

    # TAP
    set tap [dict get $layers tap]
    P $tap $x0 $y0 $x1 $by0
    P $tap $x0 $by1 $x1 $y1
    P $tap $x0 $by0 $bx0 $by1
    P $tap $bx1 $by0 $x1 $by1

    # CONTACTS
    # Side strips stop a cut spacing short of the top and bottom strips, so
    # that Magic squares each strip on its own.
    set cut [dict get $layers contact]
    foreach {layer space} [list $cut [r licon.2] mcon [r mcon.2]] {
        set c0 [expr {$enclosure}]
        set c1 [expr {$enclosure + $contact}]
        P $layer [expr {$x0 + $c0}] [expr {$y0 + $c0}] [expr {$x1 - $c0}] [expr {$y0 + $c1}]
        P $layer [expr {$x0 + $c0}] [expr {$y1 - $c1}] [expr {$x1 - $c0}] [expr {$y1 - $c0}]
        set s0 [expr {$y0 + $c1 + $space}]
        set s1 [expr {$y1 - $c1 - $space}]
        if {$s1 - $s0 >= $contact} {
            P $layer [expr {$x0 + $c0}] $s0 [expr {$x0 + $c1}] $s1
            P $layer [expr {$x1 - $c1}] $s0 [expr {$x1 - $c0}] $s1
        }
    }

    # LOCAL INTERCONNECT AND METAL1
    foreach {layer inset} [list locali [expr {$enclosure - [r li.5]}] metal1 [strapinset]] {
        set i0 [expr {$width - $inset}]
        P $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y0 + $i0}]
        P $layer [expr {$x0 + $inset}] [expr {$y1 - $i0}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
        P $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x0 + $i0}] [expr {$y1 - $inset}]
        P $layer [expr {$x1 - $i0}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }

    # WELL
    # The well is at least nwell.1 wide under the loop. A hole narrower than
    # the well spacing is filled.
    set well [dict get $layers well]
    if {$well ne ""} {
        set grow [expr {max([r diff/tap.10], ([r nwell.1] - $width + 1) / 2)}]
        set w0 [expr {$x0 - $grow}]
        set v0 [expr {$y0 - $grow}]
        set w1 [expr {$x1 + $grow}]
        set v1 [expr {$y1 + $grow}]
        set h0 [expr {$bx0 + $grow}]
        set k0 [expr {$by0 + $grow}]
        set h1 [expr {$bx1 - $grow}]
        set k1 [expr {$by1 - $grow}]
        if {$h1 - $h0 < [r nwell.2a] || $k1 - $k0 < [r nwell.2a]} {
            P $well $w0 $v0 $w1 $v1
        } else {
            P $well $w0 $v0 $w1 $k0
            P $well $w0 $k1 $w1 $v1
            P $well $w0 $k0 $h0 $k1
            P $well $h1 $k0 $w1 $k1
        }
    }

    set m0 [strapinset]
    set top [list $net [expr {$x0 + $m0}] [expr {$x1 - $m0}] [expr {$y1 - $width + $m0}] [expr {$y1 - $m0}]]
    set bottom [list $net [expr {$x0 + $m0}] [expr {$x1 - $m0}] [expr {$y0 + $m0}] [expr {$y0 + $width - $m0}]]
    return [dict create tracks [list $top $bottom] box [list $x0 $y0 $x1 $y1]]
}
