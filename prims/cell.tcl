# A generator draws inside lp::cell, which removes the cell and any file it
# wrote when drawing fails, and ends in lp::finish, which adds the well, the
# taps and the port bus and writes the views.

namespace eval lp {
    variable build build
}

proc lp::cell {name script} {
    variable build
    set files [list $build/mag/$name.mag $build/gds/$name.gds $build/spice/$name.spice]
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

proc lp::finish {who name devname W L boxes tracks bulk ports lines} {
    variable build
    variable device
    variable trackspace
    set layers $device($devname)

    # EXTENT
    set xs {}
    set ys {}
    foreach b $boxes {
        lassign $b x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xmin [tcl::mathfunc::min {*}$xs]
    set xmax [tcl::mathfunc::max {*}$xs]
    set ymin [tcl::mathfunc::min {*}$ys]
    set ymax [tcl::mathfunc::max {*}$ys]

    # TAPS AND WELL
    # Taps above and below keep every diffusion inside the latch-up distance
    # and give the matched devices the same surroundings on both sides.
    set height [expr {[r licon.1] + 2 * [r licon.7]}]
    set tapy0 [expr {$ymin - $trackspace - $height}]
    set tapy1 [expr {$ymax + $trackspace}]
    lappend tracks [tap $devname $bulk $xmin $xmax $tapy0] [tap $devname $bulk $xmin $xmax $tapy1]
    set well [dict get $layers well]
    if {$well ne ""} {
        set enclosure [r diff/tap.8]
        P $well [expr {$xmin - $enclosure}] [expr {$tapy0 - $enclosure}] \
            [expr {$xmax + $enclosure}] [expr {$tapy1 + $height + $enclosure}]
    }

    # PORTS
    bus $tracks $ports [expr {$xmax + 2 * [r met1.2]}]

    # VIEWS
    file mkdir $build/mag $build/gds $build/spice
    # A new cell saves to the working folder, whatever its file path says
    set here [pwd]
    cd $build/mag
    set failed [catch {save $name} message]
    cd $here
    if {$failed} {
        return -code error $message
    }
    gds write $build/gds/$name.gds
    subckt $who $name $devname $W $L $ports $lines
}
