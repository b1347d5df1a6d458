# Protection diodes: one contacted diffusion plate inside the guard ring that
# ties its other side. The n+ plate of diode_pw2nd_05v5 sits in the
# substrate inside a p-tap ring; the p+ plate of diode_pd2nw_05v5 sits in an
# n-well that its n-well ring ties.

namespace eval lp {
    variable diodetype {
        pw2nd {model diode_pw2nd_05v5 plate ndiode contact ndiodec ring ptap rail vss}
        pd2nw {model diode_pd2nw_05v5 plate pdiode contact pdiodec ring nwell rail vdd}
    }
}

proc lp::diode {name args} {
    set who lp::diode
    set o [options $who {-type pw2nd -w 5 -l 5 -net in -rail {} -kit sky130} $args]
    dict with o {}
    variable diodetype
    variable ringgap

    # INPUT CHECKS
    check_kit $who ${-kit}
    check_name $who $name
    if {![dict exists $diodetype ${-type}]} {
        fail $who "-type ${-type} is not one of [dict keys $diodetype]"
    }
    set kind [dict get $diodetype ${-type}]
    set least [expr {2 * [r licon.5c] + [r licon.1]}]
    set W [check_size $who -w ${-w}]
    set L [check_size $who -l ${-l}]
    foreach option {-w -l} nm [list $W $L] {
        if {$nm < $least || $nm > 100000} {
            fail $who "$option [expr {$nm / 1000.0}] is outside [expr {$least / 1000.0}] to 100 um, from one contact to the widest plate we draw"
        }
    }
    set rail ${-rail}
    if {$rail eq ""} {
        set rail [dict get $kind rail]
    }
    check_net $who -net ${-net}
    check_net $who -rail $rail
    if {[string tolower ${-net}] eq [string tolower $rail]} {
        fail $who "-net and -rail are one net ${-net}, which would short the diode"
    }

    cell $name {
        variable at {0 0}

        # PLATE
        set edge [r licon.5c]
        P [dict get $kind plate] 0 0 $W $L
        P [dict get $kind contact] $edge $edge [expr {$W - $edge}] [expr {$L - $edge}]
        P locali [expr {$edge - [r li.5]}] [expr {$edge - [r li.5]}] \
            [expr {$W - $edge + [r li.5]}] [expr {$L - $edge + [r li.5]}]
        P mcon $edge $edge [expr {$W - $edge}] [expr {$L - $edge}]
        P metal1 0 0 $W $L
        box values [u 0] [u 0] [u $W] [u $L]
        label ${-net} c metal1
        port make 1

        # RING
        set inner [list -$ringgap -$ringgap [expr {$W + $ringgap}] [expr {$L + $ringgap}]]
        set ring [guard [dict get $kind ring] $rail $inner]
        lassign [lindex [dict get $ring tracks] 0] - x0 x1 y0 y1
        variable at {0 0}
        P metal1 $x0 $y0 $x1 $y1
        label $rail c metal1
        port make 2

        # VIEWS
        set model sky130_fd_pr__[dict get $kind model]
        set area [format %g [expr {$W * $L / 1e6}]]
        set perimeter [format %g [expr {2 * ($W + $L) / 1000.0}]]
        set ends [expr {${-type} eq "pw2nd" ? "$rail ${-net}" : "${-net} $rail"}]
        set line "xd_1 $ends $model area=$area perim=$perimeter"
        views $who $name [list ${-net} $rail] [list $line]
    }
    return $name
}
