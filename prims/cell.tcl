# A generator draws inside lp::cell, which removes the cell and any file it
# wrote when drawing fails. lp::finish adds the guard ring, the well and the
# port bus to a drawn row cell, taking subcircuit lines as instance lists or,
# with form raw, as finished text; lp::views writes every view of a cell.

namespace eval lp {
    variable build build
    variable ringgap 300
}

proc lp::cell {name script} {
    variable build
    set files {}
    foreach {folder extension} {mag mag gds gds spice spice ext ext records rec} {
        lappend files $build/$folder/$name.$extension
    }

    # Magic answers 0 or the cell's name
    if {[cellname list exists $name] ne "0"} {
        load lp_scratch -silent
        cellname delete $name
    }
    load $name -silent
    if {[catch {uplevel 1 $script} message options]} {
        load lp_scratch -silent
        cellname delete $name
        file delete {*}$files
        return -options $options $message
    }
}

# One instance line of the subcircuit from a row's device {name gate left
# right}, with the drain on the side away from the source net
proc lp::instance {device source bulk countvar} {
    upvar 1 $countvar count
    lassign $device name gate left right
    dict incr count $name
    set instance [string tolower x${name}_[dict get $count $name]]
    if {$left eq $source} {
        return [list $instance $right $gate $left $bulk]
    }
    return [list $instance $left $gate $right $bulk]
}

proc lp::finish {who name devname W L boxes tracks bulk ports lines {form lists}} {
    variable device
    variable buspitch
    variable ringgap
    set layers $device($devname)

    # EXTENT
    lassign [outline $boxes] xmin ymin xmax ymax
    set busx [expr {$xmax + 2 * [r met1.2]}]
    set busend [expr {$busx + ([llength $ports] - 1) * $buspitch + [r via.1a]}]

    # RING AND WELL
    # The ring encloses the rows and the bus, and its top and bottom sides are
    # the bulk net's tracks.
    set inner [list [expr {$xmin - $ringgap}] [expr {$ymin - $ringgap}] \
        [expr {$busend + $ringgap}] [expr {$ymax + $ringgap}]]
    set ring [guard [expr {[dict get $layers well] eq "" ? "ptap" : "nwell"}] $bulk $inner]
    lappend tracks {*}[dict get $ring tracks]

    # PORTS
    bus $tracks $ports $busx

    set model sky130_fd_pr__$devname
    set w [format %g [expr {$W / 1000.0}]]
    set l [format %g [expr {$L / 1000.0}]]
    set text $lines
    if {$form eq "lists"} {
        set text {}
        foreach line $lines {
            lappend text "[join $line] $model w=$w l=$l"
        }
    }
    views $who $name $ports $text
}

proc lp::views {who name ports lines {arrays {}}} {
    variable build
    file mkdir $build/mag $build/gds $build/spice $build/ext $build/records

    # A new cell saves to the working folder, whatever its file path says
    set here [pwd]
    cd $build/mag
    set failed [catch {save $name} message]
    cd $here
    if {$failed} {
        return -code error $message
    }
    gds write $build/gds/$name.gds
    subckt $who $name $ports $lines
    record $name $arrays
}

# Bounding box of boxes {x0 y0 x1 y1}
proc lp::outline {boxes} {
    set xs {}
    set ys {}
    foreach b $boxes {
        lassign $b x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# A guard ring of the given type around the box inner, with a well under the
# whole ring for an n-well ring; returns what lp::loop returns
proc lp::guard {type net inner} {
    variable ringtype
    set ring [loop $type $net $inner]
    set well [dict get $ringtype $type well]
    if {$well ne ""} {
        set grow [expr {max([r diff/tap.10], ([r nwell.1] - [r licon.1] - 2 * [r licon.7] + 1) / 2)}]
        lassign [dict get $ring box] x0 y0 x1 y1
        P $well [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
    return $ring
}
