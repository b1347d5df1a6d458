namespace import -force tcltest::*

# MIM ARRAY INPUTS
test mim-size-under {a unit one grid step under 2 um} {
    refusal lp::mimarray lp_test_mim -nx 1 -ny 1 -size 1.995 -dummies 0
} {lp::mimarray: -size 1.995 is outside the unit range 2 to 30 um}
test mim-size-least {a unit of 2 um} {
    refusal lp::mimarray lp_test_mim -nx 1 -ny 1 -size 2 -dummies 0
} none
test mim-size-over {a unit one grid step over 30 um} {
    refusal lp::mimarray lp_test_mim -nx 1 -ny 1 -size 30.005 -dummies 0
} {lp::mimarray: -size 30.005 is outside the unit range 2 to 30 um}
test mim-size-most {a unit of 30 um} {
    refusal lp::mimarray lp_test_mim -nx 1 -ny 1 -size 30 -dummies 0
} none
test mim-size-grid {a unit off the grid} {
    refusal lp::mimarray lp_test_mim -size 10.002
} {lp::mimarray: -size 10.002 is off the 5 nm grid}
test mim-nx-zero {no columns} {
    refusal lp::mimarray lp_test_mim -nx 0
} {lp::mimarray: -nx 0 is not a whole number of at least 1}
test mim-three {three capacitors} {
    refusal lp::mimarray lp_test_mim -nx 3 -ny 2 -ratio {1 1 1}
} {lp::mimarray: -ratio {1 1 1} names neither one nor two capacitors}
test mim-ratio-empty {no capacitor} {
    refusal lp::mimarray lp_test_mim -ratio {}
} {lp::mimarray: -ratio {} names neither one nor two capacitors}
test mim-ratio-divide {a ratio that does not divide the array} {
    refusal lp::mimarray lp_test_mim -nx 4 -ny 2 -ratio {1 2}
} {lp::mimarray: -ratio {1 2} does not divide the 4 by 2 array of 8 units}
test mim-odd-pair {1:3 on 2 by 2 leaves both capacitors odd} {
    refusal lp::mimarray lp_test_mim -nx 2 -ny 2 -ratio {1 3}
} {lp::mimarray: -ratio {1 3} on 2 by 2 gives 1:3 units, which no common-centroid order places}
test mim-odd-centre {1:2 on 3 by 1 puts the odd unit in the centre} {
    refusal lp::mimarray lp_test_mim -nx 3 -ny 1 -size 2 -ratio {1 2} -dummies 0
} none
test mim-dummies {a dummy ring of two} {
    refusal lp::mimarray lp_test_mim -dummies 2
} {lp::mimarray: -dummies 2 is not 0 or 1}
test mim-kit {a made-up kit} {
    refusal lp::mimarray lp_test_mim -kit nokit
} {lp::mimarray: -kit nokit is not a kit lieprim draws for (only sky130)}
test mim-nets-shared {the top and bottom plates on one net} {
    refusal lp::mimarray lp_test_mim -nets {top out bottom out}
} {lp::mimarray: -nets puts top and bottom on one net out}
test mim-nets-port {a second top plate on a one-capacitor array} {
    refusal lp::mimarray lp_test_mim -nets {top1 nz}
} {lp::mimarray: -nets names top1, which is not a port (top bottom)}
test mim-order {1:3 on 4 by 2: capacitor 1 takes the centre pair} {
    lp::centroidgrid 4 2 {2 6}
} {{1 1 0 1} {1 0 1 1}}

# RESISTOR ARRAY INPUTS
test res-width-kit {a width on the grid that the kit has no model for} {
    refusal lp::resarray lp_test_res -width 0.355
} {lp::resarray: -width 0.355 is not a res_high_po width of the kit (0.35, 0.69, 1.41, 2.85, 5.73 um)}
test res-width-next {the next kit width} {
    refusal lp::resarray lp_test_res -width 0.69
} none
test res-length-under {a strip one grid step under 1 um} {
    refusal lp::resarray lp_test_res -length 0.995
} {lp::resarray: -length 0.995 is outside the strip range 1 to 100 um}
test res-length-least {a strip of 1 um} {
    refusal lp::resarray lp_test_res -length 1
} none
test res-length-over {a strip one grid step over 100 um} {
    refusal lp::resarray lp_test_res -length 100.005
} {lp::resarray: -length 100.005 is outside the strip range 1 to 100 um}
test res-length-grid {a length off the grid} {
    refusal lp::resarray lp_test_res -length 5.002
} {lp::resarray: -length 5.002 is off the 5 nm grid}
test res-one {a single resistor} {
    refusal lp::resarray lp_test_res -units 3
} {lp::resarray: -units {3} names fewer than two resistors}
test res-two-odd {two odd strip counts} {
    refusal lp::resarray lp_test_res -units {1 3}
} {lp::resarray: -units {1 3}: 2 resistors have an odd strip count, and a common-centroid row takes at most one}
test res-one-odd {one odd strip count} {
    refusal lp::resarray lp_test_res -units {1 2}
} none
test res-zero {a resistor of no strip} {
    refusal lp::resarray lp_test_res -units {0 2}
} {lp::resarray: -units 0 is not a whole number of at least 1}
test res-kit {a made-up kit} {
    refusal lp::resarray lp_test_res -kit nokit
} {lp::resarray: -kit nokit is not a kit lieprim draws for (only sky130)}
test res-nets-ring {an end on the ring's net} {
    refusal lp::resarray lp_test_res -nets {r1b vss}
} none
test res-nets-ring-renamed {an end on the ring's net under a new name} {
    refusal lp::resarray lp_test_res -nets {r1b gnd vss gnd}
} none
test res-nets-ring-case {an end on the ring's net in other case} {
    refusal lp::resarray lp_test_res -nets {r1b VSS}
} {lp::resarray: -nets puts r1b and vss on one net VSS}
test res-nets-shared {two ends on one net that is not the ring's} {
    refusal lp::resarray lp_test_res -nets {r1b x r2a x}
} {lp::resarray: -nets puts r1b and r2a on one net x}
test res-nets-inner {an end on the name of a series node} {
    refusal lp::resarray lp_test_res -nets {r2a r1_1}
} {lp::resarray: -nets puts r2a on r1_1, the name of an inner node}
test res-nets-inner-past {an end on the node name after the last of resistor 1} {
    refusal lp::resarray lp_test_res -nets {r2a r1_2}
} none

# CHECKER ON PASSIVE RECORDS
source check/placement.tcl

# A generated record with some device lines changed by a script over each
proc altered {name script} {
    set in [open $lp::build/records/$name.rec]
    set lines {}
    foreach line [split [string trim [read $in]] \n] {
        lappend lines [apply [list line $script] $line]
    }
    close $in
    set path $lp::build/cases/$name.rec
    file mkdir [file dirname $path]
    set out [open $path w]
    puts $out [join [lsearch -all -inline -not -exact $lines {}] \n]
    close $out
    return $path
}

# Device NAME's box moved right by dx um
proc moved {name dx} {
    return [string map [list NAME $name DX $dx] {
        if {[lindex $line 0] eq "device" && [lindex $line 1] eq "NAME"} {
            lassign [lindex $line 4] x0 y0 x1 y1
            lset line 4 [list [expr {$x0 + DX}] $y0 [expr {$x1 + DX}] $y1]
        }
        return $line
    }]
}

test passive-clean {the sample MiM and resistor records pass every rule} -setup {
    lp::mimarray lp_case_mim -nx 4 -ny 2 -size 10 -ratio {1 3}
    lp::resarray lp_case_res -width 0.35 -length 5 -units {2 4}
} -body {
    list [lindex [placement::check $lp::build/records/lp_case_mim.rec] 0] \
        [lindex [placement::check $lp::build/records/lp_case_res.rec] 0]
} -result {1 1}
test passive-cap-moved {a capacitor 1 unit moved by one unit pitch fails} -body {
    set record [placement::read $lp::build/records/lp_case_mim.rec]
    set unit [lindex [lmap d [dict get $record devices] {
        expr {[dict get $d top] eq "top1" ? [dict get $d name] : [continue]}
    }] 0]
    lassign [placement::centroid [placement::read [altered lp_case_mim [moved $unit 11.5]]]] ok text
    list $ok [string match "*centroid mismatch, groups top1 and top2 apart by 5.7500 um in x*" $text]
} -result {0 1}
test passive-res-moved {a strip of resistor 1 moved by one strip pitch fails} -body {
    set record [placement::read $lp::build/records/lp_case_res.rec]
    set strip [lindex [lmap d [dict get $record devices] {
        expr {"r1a" in [dict get $d ends] ? [dict get $d name] : [continue]}
    }] 0]
    lindex [placement::centroid [placement::read [altered lp_case_res [moved $strip 0.85]]]] 0
} -result 0
test passive-res-no-dummy {a resistor row without its end dummies fails} -body {
    set path [altered lp_case_res {
        expr {[lindex $line 0] eq "device" && [lindex $line 10] eq "vss" && [lindex $line 12] eq "vss" ? "" : $line}
    }]
    placement::dummies [placement::read $path]
} -match glob -result {0 {FAIL lp_case_res: dummy missing, *}}

# NET NAMES
# The .subckt ports, and each device's nets by instance
proc subcircuit {name} {
    set in [open $lp::build/spice/$name.spice]
    set ports {}
    set devices {}
    foreach line [split [read $in] \n] {
        if {[lindex $line 0] eq ".subckt"} {
            set ports [lrange $line 2 end]
        } elseif {[string match x* $line]} {
            set model [lsearch -glob $line sky130_fd_pr__*]
            dict set devices [lindex $line 0] [lrange $line 1 [expr {$model - 1}]]
        }
    }
    close $in
    return [list $ports $devices]
}

# The ports of an extracted cell in port order
proc extports {name} {
    set in [open $lp::build/ext/$name.ext]
    set ports {}
    foreach line [split [read $in] \n] {
        if {[lindex $line 0] eq "port"} {
            lappend ports [list [lindex $line 2] [lindex $line 1]]
        }
    }
    close $in
    return [lmap port [lsort -integer -index 0 $ports] {lindex $port 1}]
}

test mim-nets-ota {the OTA's Miller capacitor on nz and out} -setup {
    lp::mimarray lp_nets_cc -nx 2 -ny 2 -size 17.5 -ratio 1 -dummies 1 -nets {top nz bottom out}
} -body {
    lassign [subcircuit lp_nets_cc] ports devices
    list $ports [lsort -unique [dict values $devices]] [extports lp_nets_cc]
} -result {{nz out} {{nz out} {out out}} {nz out}}
test res-nets-ota {the OTA's resistors: the far end of Rref on vss is no port of its own} -setup {
    lp::resarray lp_nets_res -width 0.35 -length 7.9 -units {8 2} \
        -nets {r1a ns r1b vss r2a x2 r2b nz vss vss}
} -body {
    lassign [subcircuit lp_nets_res] ports devices
    list $ports [dict get $devices xr1_1] [dict get $devices xr1_8] \
        [dict get $devices xr2_1] [dict get $devices xr2_2]
} -result {{ns x2 nz vss} {ns r1_1 vss} {vss r1_7 vss} {x2 r2_1 vss} {nz r2_1 vss}}
test res-nets-extracted {Magic extracts the far end of Rref on the ring's net, and each port once} -body {
    set in [open $lp::build/records/lp_nets_res.rec]
    set ring 0
    set end 0
    foreach line [split [read $in] \n] {
        if {[lindex $line 0] ne "device"} continue
        set fields [lrange $line 3 end]
        set onring [llength [lsearch -all [list [dict get $fields plus] [dict get $fields minus]] vss]]
        incr ring [expr {$onring == 2}]
        incr end [expr {$onring == 1}]
    }
    close $in
    list [extports lp_nets_res] $ring $end
} -result {{ns x2 nz vss} 2 1}
