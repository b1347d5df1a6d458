# Ratioed current mirror on one shared-diffusion row. A unit is two fingers
# around its drain with the source on both outer columns. The reference has
# -units units and output k has k's ratio times as many; the units sit in a
# palindromic order, so every group's centroid is the row's centre. All gates
# share the top strap, which the bus joins to the reference drain.

proc lp::mirror {name args} {
    set who lp::mirror
    set o [options $who {
        -device nfet_01v8_lvt -w 2 -l 2 -units 1 -ratio 4 -kit sky130
    } $args]
    dict with o {}

    # INPUT CHECKS
    check_kit $who ${-kit}
    check_name $who $name
    check_device $who ${-device}
    set W [check_size $who -w ${-w}]
    set L [check_size $who -l ${-l}]
    check_range $who -w ${-device} w $W
    check_range $who -l ${-device} l $L
    set units [check_count $who -units ${-units}]
    if {![llength ${-ratio}]} {
        fail $who "-ratio is empty"
    }
    set counts [list $units]
    foreach n ${-ratio} {
        lappend counts [expr {$units * [check_count $who -ratio $n]}]
    }
    set odd 0
    foreach c $counts {
        incr odd [expr {$c % 2}]
    }
    if {$odd > 1} {
        fail $who "-units $units -ratio {${-ratio}}: $odd groups have an odd unit count, and a one-row common centroid takes at most one"
    }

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

    variable trackspace
    cell $name {
        set fingers [list [list dummy $source]]
        set sd [list $source $source]
        foreach group [centroid $counts] {
            set label [expr {$group ? [lindex $drains $group] : "ref"}]
            lappend fingers [list $label in] [list $label in]
            lappend sd [lindex $drains $group] $source
        }
        lappend fingers [list dummy $source]
        lappend sd $source
        set row [row -device ${-device} -w $W -l $L -fingers $fingers -sd $sd \
            -topgate in -bottomgate {} -top [list in $source] -bottom $outputs]
        set lines {}
        set count {}
        foreach d [dict get $row devices] {
            lappend lines [instance $d $source $source count]
        }
        finish $who $name ${-device} $W $L [list [dict get $row box] [dict get $row diff]] \
            [dict get $row tracks] $source $ports $lines
    }
    return $name
}
