# Ratioed current mirror on one shared-diffusion row. A unit is two fingers
# around its drain with the source on both outer columns. The reference has
# -units units and output k has k's ratio times as many; the units sit in a
# palindromic order, so every group's centroid is the row's centre. All gates
# share the top strap, which the bus joins to the reference drain. With
# -rows the units fold into rows in 2-D common centroid, each unit paired with
# its reflection through the array's centre. Every row carries the same rails
# and its own end dummies, so the rows stack at one pitch inside one ring.

proc lp::mirror {name args} {
    set who lp::mirror
    set o [options $who {
        -device nfet_01v8_lvt -w 2 -l 2 -units 1 -ratio 4 -rows 1 -kit sky130
    } $args]
    dict with o {}

    # INPUT CHECKS
    check_kit $who ${-kit}
    check_name $who $name
    lassign [check_devsize $who ${-device} ${-w} ${-l}] W L

    # UNIT ORDER
    set grid [mirrorgrid $who ${-units} ${-ratio} ${-rows}]

    # NETS
    variable device
    set n [expr {[dict get $device(${-device}) well] eq "nwell"}]
    set source [expr {$n ? "vdd" : "vss"}]
    if {[llength ${-ratio}] == 1} {
        set outputs {out}
    } else {
        set outputs {}
        foreach k [range [llength ${-ratio}]] {
            lappend outputs out[expr {$k + 1}]
        }
    }
    set drains [list in {*}$outputs]
    set ports [list in {*}$outputs $source]

    cell $name {
        set part [mirrorrows ${-device} $W $L $grid $drains $source]
        set drawn [stack $part 0 [expr {-[rowdepth [lindex [dict get $part rows] 0]]}]]
        finish $who $name ${-device} $W $L [dict get $drawn boxes] [dict get $drawn tracks] \
            $source $ports [dict get $drawn lines] raw
    }
    return $name
}

# The rows of a mirror as a part: each row of the grid between its end
# dummies, all gates on the top strap, outputs on rails below
proc lp::mirrorrows {devname W L grid drains source} {
    set outputs [lrange $drains 1 end]
    set rows {}
    foreach order $grid {
        set fingers [list [list dummy $source]]
        set sd [list $source $source]
        foreach group $order {
            set label [expr {$group ? [lindex $drains $group] : "ref"}]
            lappend fingers [list $label [lindex $drains 0]] [list $label [lindex $drains 0]]
            lappend sd [lindex $drains $group] $source
        }
        lappend fingers [list dummy $source]
        lappend sd $source
        lappend rows [dict create device $devname w $W l $L fingers $fingers sd $sd \
            topgate [lindex $drains 0] bottomgate {} top [list [lindex $drains 0] $source] \
            bottom $outputs inner {} source $source bulk $source]
    }
    return [dict create rows $rows]
}

# The unit order of a mirror as rows of group indices, from its -units,
# -ratio and -rows, refused where no common-centroid order places them
proc lp::mirrorgrid {who units ratio rows} {
    set units [check_count $who -units $units]
    check_most $who -units $units [most mirror.units] "the most reference units of a mirror"
    check_list $who -ratio $ratio
    if {![llength $ratio]} {
        fail $who "-ratio is empty"
    }
    set outputs [llength $ratio]
    if {$outputs > [most mirror.outputs]} {
        fail $who "-ratio {$ratio} names $outputs outputs, over [most mirror.outputs], the most outputs of a mirror"
    }
    set counts [list $units]
    foreach n $ratio {
        check_count $who -ratio $n
        check_most $who -ratio $n [most mirror.ratio] "the largest ratio of an output"
        lappend counts [expr {$units * $n}]
    }
    set rows [check_count $who -rows $rows]
    check_most $who -rows $rows [most mirror.rows] "the most rows of a mirror"
    set total [tcl::mathop::+ {*}$counts]
    if {$total > [most mirror.total]} {
        fail $who "-units $units -ratio {$ratio} makes $total units, over [most mirror.total], the most units of a mirror"
    }
    if {$total % $rows} {
        fail $who "-rows $rows does not divide the $total units of -units $units -ratio {$ratio}"
    }
    set odd 0
    foreach c $counts {
        incr odd [expr {$c % 2}]
    }
    if {$rows == 1 && $odd > 1} {
        fail $who "-units $units -ratio {$ratio}: $odd groups have an odd unit count, and a one-row common centroid takes at most one"
    }
    if {$rows > 1 && $odd > $total % 2} {
        fail $who "-units $units -ratio {$ratio} -rows $rows: $odd groups have an odd unit count, and a common centroid over rows takes one only in the centre unit of an odd total"
    }
    if {$rows == 1} {
        return [list [centroid $counts]]
    }
    return [centroidgrid [expr {$total / $rows}] $rows $counts]
}
