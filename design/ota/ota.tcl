# Sizes and coordinates in nm
namespace eval ota {
    variable blocks {}
    variable metal3 400
    variable metal2 300
    variable contact 280
    variable reach 200
}

# The bounding box and the port buses of a saved block, in its own nm
proc ota::read {cell} {
    variable blocks
    set scale [expr {round([cif scale out] * 1000)}]
    load [file normalize build/mag/$cell] -silent
    select top cell
    set box [lmap v [box values] {expr {$v * $scale}}]
    set ports {}
    for {set index [port first]} {$index <= [port last]} {incr index} {
        select top cell
        set net [port $index name]
        findlabel $net
        dict set ports $net [lmap v [box values] {expr {$v * $scale}}]
    }
    dict set blocks $cell [dict create box $box ports $ports]
}

# Places a block with its bounding box's lower left at x y, mirrored left
# to right with flip 1, and keeps the transform of its buses
proc ota::place {cell x y {flip 0}} {
    variable blocks
    lassign [dict get $blocks $cell box] x0 y0 x1 y1
    set width [expr {$x1 - $x0}]
    if {$flip} {
        box values 0 0 0 0
        getcell $cell h child ll parent [lp::u [expr {$x + $width}]] [lp::u $y]
    } else {
        getcell $cell child ll parent [lp::u $x] [lp::u $y]
    }
    dict set blocks $cell at [list $x $y $flip]
}

proc ota::size {cell} {
    variable blocks
    lassign [dict get $blocks $cell box] x0 y0 x1 y1
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# A port's rectangle {x0 y0 x1 y1} in the ota cell
proc ota::rect {cell net} {
    variable blocks
    lassign [dict get $blocks $cell box] bx0 by0 bx1 by1
    lassign [dict get $blocks $cell at] x y flip
    lassign [dict get $blocks $cell ports $net] px0 py0 px1 py1
    set y0 [expr {$y + $py0 - $by0}]
    set y1 [expr {$y + $py1 - $by0}]
    if {$flip} {
        return [list [expr {$x + $bx1 - $px1}] $y0 [expr {$x + $bx1 - $px0}] $y1]
    }
    return [list [expr {$x + $px0 - $bx0}] $y0 [expr {$x + $px1 - $bx0}] $y1]
}

# The centre line of a vertical bus: {x y0 y1}
proc ota::bus {cell net} {
    lassign [rect $cell $net] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2}] $y0 $y1]
}

proc ota::right {cell} {
    variable blocks
    lassign [dict get $blocks $cell at] x
    return [expr {$x + [lindex [size $cell] 0]}]
}

proc ota::top {cell} {
    variable blocks
    lassign [dict get $blocks $cell at] x y
    return [expr {$y + [lindex [size $cell] 1]}]
}

# ROUTING
# Metal3 runs horizontally and metal2 vertically. Every wire reaches past
# the via at its end, so each via keeps its enclosure in both metals. A via
# also gets a metal2 pad 100 nm longer than itself at both ends, because the
# blocks' 0.26 um buses are narrower than Magic's 0.28 um via2.
proc ota::via {x y} {
    variable contact
    set half [expr {$contact / 2}]
    lp::P metal2 [expr {$x - $half}] [expr {$y - $half - 100}] [expr {$x + $half}] [expr {$y + $half + 100}]
    lp::P via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ota::across {y xa xb} {
    variable metal3
    variable reach
    set half [expr {$metal3 / 2}]
    lp::P metal3 [expr {min($xa, $xb) - $reach}] [expr {$y - $half}] [expr {max($xa, $xb) + $reach}] [expr {$y + $half}]
}

proc ota::down {x ya yb {width {}}} {
    variable metal2
    variable reach
    if {$width eq ""} {
        set width $metal2
    }
    set half [expr {$width / 2}]
    lp::P metal2 [expr {$x - $half}] [expr {min($ya, $yb) - $reach}] [expr {$x + $half}] [expr {max($ya, $yb) + $reach}]
}

# A bus of a block carried on in metal2 to height y, with a via there
proc ota::extend {cell net y} {
    lassign [bus $cell $net] x y0 y1
    lassign [rect $cell $net] px0 py0 px1 py1
    if {$y < $y0} {
        down $x $y [expr {$y0 + 200}] [expr {$px1 - $px0}]
    } elseif {$y > $y1} {
        down $x [expr {$y1 - 200}] $y [expr {$px1 - $px0}]
    }
    via $x $y
    return $x
}

# A path from a bus of one block through corners to a bus of another:
# points {x y} alternate metal3 and metal2 segments, starting with metal3
proc ota::path {points} {
    set layer 3
    lassign $points x y
    via $x $y
    foreach {nx ny} [lrange $points 2 end] {
        if {$layer == 3} {
            across $y $x $nx
        } else {
            down $x $y $ny
        }
        via $nx $ny
        set layer [expr {5 - $layer}]
        set x $nx
        set y $ny
    }
}

# Up in metal2 from a channel track at x, then across in metal3 to a bus
proc ota::climb {x ya yb xb} {
    via $x $ya
    down $x $ya $yb
    via $x $yb
    across $yb $x $xb
    via $xb $yb
}

# A port label on metal of the ota cell
proc ota::pin {net index layer x0 y0 x1 y1} {
    lp::P $layer $x0 $y0 $x1 $y1
    label $net c $layer
    port make $index
}

if {[catch {
    source prims/load.tcl
    foreach cell {ota_pair ota_pmos ota_nmos ota_replica ota_res ota_cc} {
        ota::read $cell
    }

    if {[cellname list exists ota] ne "0"} {
        cellname delete ota
    }
    load ota -silent

    # FLOOR PLAN
    # The pair and the replica on the left; the PMOS block over the NMOS
    # block with a routing channel between them; the resistors beside the
    # NMOS block and the capacitor at the right, mirrored so that its nz
    # spine faces the resistors.
    set gap 3000
    set channel 6000
    lassign [ota::size ota_pair] pairwidth pairheight
    lassign [ota::size ota_nmos] nmoswidth nmosheight
    set middle [expr {$pairwidth + $gap}]
    ota::place ota_pair 0 0
    ota::place ota_replica 0 [expr {$pairheight + 2000}]
    ota::place ota_nmos $middle 0
    ota::place ota_pmos $middle [expr {$nmosheight + $channel}]
    ota::place ota_res [expr {[ota::right ota_nmos] + 2000}] 0
    set capacitorx [expr {[ota::right ota_res] + 1000}]
    ota::place ota_cc $capacitorx 0 1

    # The mirrored capacitor's bottom plate starts one spine gap right of
    # its nz spine
    set platex [expr {[lindex [ota::rect ota_cc nz] 2] + [dict get $lp::mim spinegap]}]

    # CHANNEL TRACKS
    set tracks {}
    foreach net {su vbn vbp tail vss rb vcm out} index [lp::range 8] {
        dict set tracks $net [expr {$nmosheight + 430 + 700 * $index}]
    }
    set columns [list [expr {$pairwidth + 1000}] [expr {$pairwidth + 2000}]]

    # BIAS NETS
    foreach net {su vbn vbp} {
        set y [dict get $tracks $net]
        ota::across $y [ota::extend ota_nmos $net $y] [ota::extend ota_pmos $net $y]
    }
    set y [dict get $tracks vss]
    ota::across $y [ota::extend ota_nmos vss $y] [ota::extend ota_pmos vss $y]

    # TAIL
    set y [dict get $tracks tail]
    ota::across $y [ota::extend ota_pair tail $y] [ota::extend ota_pmos tail $y]

    # REPLICA
    # rb and vcm climb the gap beside the pair to the replica's buses.
    lassign $columns left right
    set y [dict get $tracks rb]
    ota::extend ota_nmos rb $y
    ota::across $y $left [ota::extend ota_pmos rb $y]
    set high [expr {[lindex [ota::bus ota_replica rb] 1] + 2600}]
    ota::climb $left $y $high [lindex [ota::bus ota_replica rb] 0]
    set y [dict get $tracks vcm]
    ota::across $y $right [ota::extend ota_nmos vcm $y]
    set higher [expr {$high + 2000}]
    ota::climb $right $y $higher [lindex [ota::bus ota_replica vcm] 0]

    # OUTPUT
    # The pmos block's out bus carries a strap straight into the
    # capacitor's bottom plate, above the nz spine.
    set y [dict get $tracks out]
    ota::across $y [ota::extend ota_nmos out $y] [ota::extend ota_pmos out $y]
    lassign [ota::bus ota_pmos out] x y0 y1
    set strap [expr {max([lindex [ota::rect ota_cc nz] 3] + 5000, $y0 + 500)}]
    if {$strap > min($y1, [ota::top ota_cc]) - 500} {
        error "the out strap at $strap nm misses the pmos block's out bus or the capacitor's plate"
    }
    ota::via $x $strap
    lp::P metal3 [expr {$x - 200}] [expr {$strap - 500}] [expr {$platex + 500}] [expr {$strap + 500}]

    # FIRST STAGE OUTPUTS
    # x1 and x2 run as two L-shaped paths of the same length on the same
    # layers, one diagonally beside the other, from the pair's buses to the
    # load mirror's; x2's lower leg goes on to Rz.
    lassign [ota::bus ota_nmos x1] nx1 n0 n1
    lassign [ota::bus ota_nmos x2] nx2
    lassign [ota::bus ota_pair x1] px1 p0
    lassign [ota::bus ota_pair x2] px2
    lassign [ota::rect ota_res x2] rx0 ry0 rx1 ry1
    if {$nx2 - $nx1 != $px2 - $px1} {
        error "x1 and x2 lie [expr {$px2 - $px1}] nm apart on the pair and [expr {$nx2 - $nx1}] nm on the mirror, so their paths differ in length"
    }
    set lower1 [expr {($n0 + $n1) / 2}]
    set upper1 [expr {$p0 + 500}]
    set lower2 [expr {($ry0 + $ry1) / 2}]
    set upper2 [expr {$lower2 + $upper1 - $lower1}]
    ota::path [list $px1 $upper1 $right $upper1 $right $lower1 $nx1 $lower1]
    ota::path [list $px2 $upper2 $left $upper2 $left $lower2 $nx2 $lower2]
    ota::across $lower2 $nx2 [expr {$rx1 - 240}]
    ota::via [expr {$rx1 - 240}] $lower2

    # REFERENCE RESISTOR
    lassign [ota::rect ota_res ns] rx0 ry0 rx1 ry1
    set y [expr {($ry0 + $ry1) / 2}]
    ota::across $y [ota::extend ota_nmos ns $y] [expr {$rx1 - 240}]
    ota::via [expr {$rx1 - 240}] $y

    # MILLER JUNCTION
    # nz climbs from Rz to the foot of the capacitor's metal4 spine, where
    # one via stack joins it to every top plate.
    lassign [ota::rect ota_res nz] rx0 ry0 rx1 ry1
    lassign [ota::rect ota_cc nz] sx0 sy0 sx1 sy1
    set y [expr {($ry0 + $ry1) / 2}]
    set x [expr {($sx0 + $sx1) / 2}]
    ota::via [expr {$rx1 - 240}] $y
    ota::across $y [expr {$rx1 - 240}] $x
    ota::via $x $y
    ota::down $x $y [expr {$sy0 + 800}]
    lp::P metal2 $sx0 $sy0 $sx1 [expr {$sy0 + 1600}]
    lp::P metal3 $sx0 $sy0 $sx1 [expr {$sy0 + 1600}]
    lp::P via2 [expr {$sx0 + 200}] [expr {$sy0 + 200}] [expr {$sx1 - 200}] [expr {$sy0 + 1400}]
    lp::P via3 [expr {$sx0 + 200}] [expr {$sy0 + 200}] [expr {$sx1 - 200}] [expr {$sy0 + 1400}]

    # SUBSTRATE TIE
    # The resistor array's p-tap ring meets the NMOS block's in metal1.
    lassign [ota::rect ota_res vss] x0 y0 x1 y1
    lp::P metal1 [expr {[ota::right ota_nmos] - 300}] $y0 $x1 $y1

    # PORTS
    # Labelled in the netlist's order
    lassign [ota::bus ota_pair inp] x y0
    ota::pin inp 1 metal2 [expr {$x - 130}] 200 [expr {$x + 130}] [expr {$y0 + 200}]
    lassign [ota::bus ota_pair inn] x y0 y1
    ota::pin inn 2 metal2 [expr {$x - 130}] [expr {$y1 - 200}] [expr {$x + 130}] [expr {$pairheight - 200}]
    lassign [ota::bus ota_pmos out] x
    ota::pin out 3 metal3 [expr {$x + 500}] [expr {$strap - 500}] [expr {$x + 1500}] [expr {$strap + 500}]
    ota::pin vcm 4 metal3 [expr {$right - 1500}] [expr {$higher - 200}] [expr {$right - 500}] [expr {$higher + 200}]
    lassign [ota::bus ota_pmos vdd] x y0 y1
    ota::pin vdd 5 metal2 [expr {$x - 130}] [expr {$y1 - 1000}] [expr {$x + 130}] $y1
    set y [dict get $tracks vss]
    lassign [ota::bus ota_nmos vss] x
    ota::pin vss 6 metal3 [expr {$x + 500}] [expr {$y - 200}] [expr {$x + 1500}] [expr {$y + 200}]

    # VIEWS
    select top cell
    set here [pwd]
    cd build/mag
    set failed [catch {save ota} message]
    cd $here
    if {$failed} {
        error $message
    }
    gds write build/gds/ota.gds
} message]} {
    puts stderr "design/ota/ota.tcl: $message"
    exit 1
}
exit 0
