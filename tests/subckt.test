namespace import -force tcltest::*

# The subcircuit as {ports {instance {d g s b model w l}}}
proc subckt {name} {
    set in [open $lp::build/spice/$name.spice]
    set ports {}
    set devices {}
    foreach line [split [read $in] \n] {
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
            set ports $rest
        } elseif {[regexp {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=(\S+)\s+l=(\S+)$} $line -> inst d g s b model w l]} {
            dict set devices $inst [list $d $g $s $b $model $w $l]
        }
    }
    close $in
    return [list $ports $devices]
}

# Fingers and total W of each device, named by its instance stem
proc totals {name} {
    lassign [subckt $name] ports devices
    set result {}
    dict for {inst fields} $devices {
        regexp {^x(.+)_\d+$} $inst -> stem
        dict incr result $stem:fingers
        if {![dict exists $result $stem:w]} {
            dict set result $stem:w 0
        }
        dict set result $stem:w [expr {[dict get $result $stem:w] + [lindex $fields 5]}]
    }
    dict for {key value} $result {
        dict set result $key [format %g $value]
    }
    return [lsort -stride 2 $result]
}

# PAIR
test pair-abba-ports {ABBA pair port order} -setup {
    lp::pair lp_check_abba -style abba -w 2 -l 1 -fingers 4
} -body {
    lindex [subckt lp_check_abba] 0
} -result {da db ga gb tail}
test pair-abba-devices {ABBA pair: 4 fingers a side and two dummies} -body {
    totals lp_check_abba
} -result {a:fingers 4 a:w 8 b:fingers 4 b:w 8 dummy:fingers 2 dummy:w 4}
test pair-abba-terminals {ABBA pair: sides on their own drain and gate} -body {
    lassign [subckt lp_check_abba] ports devices
    list [lrange [dict get $devices xa_1] 0 3] [lrange [dict get $devices xb_1] 0 3] \
        [lrange [dict get $devices xdummy_1] 0 3] [lindex [dict get $devices xa_1] 6]
} -result {{da ga tail tail} {db gb tail tail} {tail tail tail tail} 1}
test pair-centroid-devices {centroid pair: 4 fingers a side and a dummy at each row end} -setup {
    lp::pair lp_check_centroid -style centroid -w 2 -l 1 -fingers 4
} -body {
    list [lindex [subckt lp_check_centroid] 0] [totals lp_check_centroid]
} -result {{da db ga gb tail} {a:fingers 4 a:w 8 b:fingers 4 b:w 8 dummy:fingers 4 dummy:w 8}}
test pair-rows-order {a centroid pair in four rows: each row swapped from the one above, a dummy at each end} -setup {
    lp::pair lp_check_rows -style centroid -rows 4 -w 1 -l 0.5 -fingers 8
} -body {
    set in [open $lp::build/records/lp_check_rows.rec]
    set rows {}
    foreach line [split [string trim [read $in]] \n] {
        if {[lindex $line 0] ne "device"} continue
        set fields [lrange $line 3 end]
        lassign [dict get $fields gate] x0 y0
        set side [lsearch -inline -not [list [dict get $fields d] [dict get $fields s]] tail]
        dict lappend rows $y0 [list $x0 [expr {$side eq "" ? "-" : [string index $side 1]}]]
    }
    close $in
    lmap y [lsort -real -decreasing [dict keys $rows]] {
        join [lmap finger [lsort -real -index 0 [dict get $rows $y]] {lindex $finger 1}] ""
    }
} -result {-aabb- -bbaa- -aabb- -bbaa-}
test pair-nmos-ports {NMOS pair adds the substrate port} -setup {
    lp::pair lp_check_npair -device nfet_01v8_lvt -w 1 -l 0.5 -fingers 8
} -body {
    list [lindex [subckt lp_check_npair] 0] [totals lp_check_npair]
} -result {{da db ga gb tail vss} {a:fingers 8 a:w 8 b:fingers 8 b:w 8 dummy:fingers 2 dummy:w 2}}
test pair-nets-ota {the OTA's input pair on the OTA's nets} -setup {
    lp::pair lp_nets_pair -style centroid -rows 4 -device pfet_01v8_lvt -w 25 -l 2 -fingers 16 \
        -nets {da x1 ga inn db x2 gb inp tail tail}
} -body {
    lassign [subckt lp_nets_pair] ports devices
    list $ports [lrange [dict get $devices xa_1] 0 3] [lrange [dict get $devices xb_1] 0 3] \
        [lrange [dict get $devices xdummy_1] 0 3]
} -result {{x1 x2 inn inp tail} {x1 inn tail tail} {x2 inp tail tail} {tail tail tail tail}}
test pair-nets-extracted {Magic extracts the OTA's input pair with its ports on the OTA's nets} -body {
    set in [open $lp::build/ext/lp_nets_pair.ext]
    set ports {}
    foreach line [split [read $in] \n] {
        if {[lindex $line 0] eq "port"} {
            lappend ports [list [lindex $line 2] [lindex $line 1]]
        }
    }
    close $in
    lmap port [lsort -integer -index 0 $ports] {lindex $port 1}
} -result {x1 x2 inn inp tail}

# MIRROR
test mirror-ports {1:4 mirror port order} -setup {
    lp::mirror lp_check_mirror -device nfet_01v8_lvt -w 2 -l 2 -units 1 -ratio 4
} -body {
    lindex [subckt lp_check_mirror] 0
} -result {in out vss}
test mirror-devices {1:4 mirror: 2 reference fingers, 8 output fingers, two dummies} -body {
    totals lp_check_mirror
} -result {dummy:fingers 2 dummy:w 4 out:fingers 8 out:w 16 ref:fingers 2 ref:w 4}
test mirror-terminals {1:4 mirror: diode-connected reference, dummies off on vss} -body {
    lassign [subckt lp_check_mirror] ports devices
    list [lrange [dict get $devices xref_1] 0 3] [lrange [dict get $devices xout_1] 0 3] \
        [lrange [dict get $devices xdummy_2] 0 3] [lindex [dict get $devices xout_1] 6]
} -result {{in in vss vss} {out in vss vss} {vss vss vss vss} 2}
test mirror-pmos-outputs {PMOS 1:1:2 mirror names its outputs and its source vdd} -setup {
    lp::mirror lp_check_pmirror -device pfet_01v8_lvt -w 1 -l 1 -units 2 -ratio {1 2}
} -body {
    list [lindex [subckt lp_check_pmirror] 0] [totals lp_check_pmirror]
} -result {{in out1 out2 vdd} {dummy:fingers 2 dummy:w 2 out1:fingers 4 out1:w 4 out2:fingers 8 out2:w 8 ref:fingers 4 ref:w 4}}

# ORDER
test centroid-order {palindromic unit order, odd group in the middle} {
    list [lp::centroid {1 4}] [lp::centroid {2 2}] [lp::centroid {2 4 8}]
} {{1 1 0 1 1} {0 1 1 0} {2 1 2 0 2 1 2 2 1 2 0 2 1 2}}
test abba-order {ABBA repeated and the swapped second row} {
    list [lp::abba 4] [lp::abba 8] [lp::abba 2]
} {ABBA ABBAABBA AB}
