namespace import -force tcltest::*

# Device lines of a drawn cell's subcircuit, dummies included
proc devicelines {name} {
    set in [open $lp::build/spice/$name.spice]
    set lines [split [read $in] \n]
    close $in
    return [llength [lsearch -all $lines x*]]
}

# PAIR
test bound-pair-fingers-over {65 fingers a side} {
    refused lp_bound lp::pair lp_bound -fingers 65
} {{lp::pair: -fingers 65 is over 64, the most fingers a side of a pair} 0 {}}
test bound-pair-huge {a pair of 100000 fingers a side} {
    refused lp_bound lp::pair lp_bound -fingers 100000
} {{lp::pair: -fingers 100000 is over 64, the most fingers a side of a pair} 0 {}}
test bound-pair-fingers-long {a count of 30 digits, past any machine integer} {
    refused lp_bound lp::pair lp_bound -fingers 123456789012345678901234567890
} {{lp::pair: -fingers 123456789012345678901234567890 is over 64, the most fingers a side of a pair} 0 {}}
test bound-pair-fingers-most {64 fingers a side draw one row of 130} -body {
    list [refusal lp::pair lp_bound_pair -fingers 64] [devicelines lp_bound_pair]
} -result {none 130}
test bound-pair-rows-over {a centroid pair in 9 rows} {
    refused lp_bound lp::pair lp_bound -style centroid -fingers 16 -rows 9
} {{lp::pair: -rows 9 is over 8, the most rows of a pair} 0 {}}
test bound-pair-rows-most {a centroid pair in 8 rows} -body {
    list [refusal lp::pair lp_bound_rows -style centroid -fingers 16 -rows 8] [devicelines lp_bound_rows]
} -result {none 48}

# MIRROR
test bound-mirror-units-over {17 reference units} {
    refused lp_bound lp::mirror lp_bound -units 17 -ratio 1
} {{lp::mirror: -units 17 is over 16, the most reference units of a mirror} 0 {}}
test bound-mirror-units-most {16 reference units} {
    refusal lp::mirror lp_bound_units -units 16 -ratio 1
} none
test bound-mirror-ratio-over {a ratio of 65} {
    refused lp_bound lp::mirror lp_bound -units 1 -ratio 65
} {{lp::mirror: -ratio 65 is over 64, the largest ratio of an output} 0 {}}
test bound-mirror-ratio-most {a ratio of 64} {
    refusal lp::mirror lp_bound_ratio -units 1 -ratio 64
} none
test bound-mirror-outputs-over {17 outputs} {
    refused lp_bound lp::mirror lp_bound -units 2 -ratio [lrepeat 17 1]
} {{lp::mirror: -ratio {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1} names 17 outputs, over 16, the most outputs of a mirror} 0 {}}
test bound-mirror-outputs-most {16 outputs} {
    refusal lp::mirror lp_bound_outputs -units 2 -ratio [lrepeat 16 1]
} none
test bound-mirror-rows-over {17 rows} {
    refused lp_bound lp::mirror lp_bound -units 2 -ratio 7 -rows 17
} {{lp::mirror: -rows 17 is over 16, the most rows of a mirror} 0 {}}
test bound-mirror-rows-most {16 rows of one unit} -body {
    list [refusal lp::mirror lp_bound_mrows -units 2 -ratio 7 -rows 16] [devicelines lp_bound_mrows]
} -result {none 64}
test bound-mirror-total-over {129 units in all} {
    refused lp_bound lp::mirror lp_bound -units 1 -ratio {64 64}
} {{lp::mirror: -units 1 -ratio {64 64} makes 129 units, over 128, the most units of a mirror} 0 {}}
test bound-mirror-total-most {128 units in one row} -body {
    list [refusal lp::mirror lp_bound_total -units 16 -ratio 7] [devicelines lp_bound_total]
} -result {none 258}
test bound-mirror-huge {a mirror of 500 units and 500 rows} {
    refused lp_bound lp::mirror lp_bound -units 500 -ratio 1 -rows 500
} {{lp::mirror: -units 500 is over 16, the most reference units of a mirror} 0 {}}

# BLOCK PARTS
proc unitpart {units} {
    lp::unitpart -device nfet_01v8_lvt -w 0.42 -l 0.15 -units $units -name m1 -gate g -drain d -source vss -bulk vss
}

# One row of count fingers between its end dummies, their columns on vss
# and d in turn
proc rowpart {count} {
    set fingers [list {dummy vss} {*}[lrepeat [expr {$count - 2}] {m1 g}] {dummy vss}]
    set sd [list vss]
    for {set j 1} {$j < $count} {incr j} {
        lappend sd [expr {$j % 2 ? "vss" : "d"}]
    }
    lappend sd vss
    lp::rowpart -device nfet_01v8_lvt -w 0.42 -l 0.15 -fingers $fingers -sd $sd -topgate g \
        -top {vss} -bottom {d} -source vss -bulk vss
}

proc mirrorpart {rows taps} {
    lp::mirrorpart -device nfet_01v8_lvt -w 0.42 -l 0.15 -units 2 -ratio 7 -rows $rows \
        -drains {a b} -source vss -taps $taps
}

test bound-unitpart-over {a block of a unit part of 65 units} {
    refused lp_bound eval {lp::block lp_bound -ring ptap -net vss -ports {d g vss} -columns [list [list [unitpart 65]]]}
} {{lp::unitpart: -units 65 is over 64, the most units of a unit part} 0 {}}
test bound-unitpart-most {a block of one unit part of 64 units} -body {
    list [refusal lp::block lp_bound_unitpart -ring ptap -net vss -ports {d g vss} \
        -columns [list [list [unitpart 64]]]] [devicelines lp_bound_unitpart]
} -result {none 130}
test bound-rowpart-over {a block of a row part of 131 fingers} {
    refused lp_bound eval {lp::block lp_bound -ring ptap -net vss -ports {d g vss} -columns [list [list [rowpart 131]]]}
} {{lp::rowpart: -fingers lists 131 fingers, over 130, the most fingers of a row part} 0 {}}
test bound-rowpart-most {a block of one row part of 130 fingers} -body {
    list [refusal lp::block lp_bound_rowpart -ring ptap -net vss -ports {d g vss} \
        -columns [list [list [rowpart 130]]]] [devicelines lp_bound_rowpart]
} -result {none 130}
test bound-taps-over {a block of a mirror part with a tap strip after every 17 rows} {
    refused lp_bound eval {lp::block lp_bound -ring ptap -net vss -ports {a b vss} -columns [list [list [mirrorpart 16 17]]]}
} {{lp::mirrorpart: -taps 17 is over 16, the most rows of a mirror} 0 {}}
test bound-taps-most {a tap strip after every 16 rows of a mirror part of 16 rows} {
    refusal lp::block lp_bound_taps -ring ptap -net vss -ports {a b vss} \
        -columns [list [list [mirrorpart 16 16]]]
} none
test bound-mirrorpart-rows-over {a block of a mirror part of 17 rows} {
    refused lp_bound eval {lp::block lp_bound -ring ptap -net vss -ports {a b vss} -columns [list [list [mirrorpart 17 2]]]}
} {{lp::mirrorpart: -rows 17 is over 16, the most rows of a mirror} 0 {}}

# BLOCK
# Eight parts of 63 units hold 1024 fingers. Seven of them, one of 62 units
# and a row of one device between its dummies hold 1025.
test bound-block-over {a block of 1025 fingers} {
    refused lp_bound lp::block lp_bound -ring ptap -net vss -ports {d g vss} \
        -columns [list [list {*}[lrepeat 7 [unitpart 63]] [unitpart 62] [rowpart 3]]]
} {{lp::block: -columns hold 1025 fingers, over 1024, the most fingers of a block} 0 {}}
test bound-block-most {a block of 1024 fingers} -body {
    list [refusal lp::block lp_bound_block -ring ptap -net vss -ports {d g vss} \
        -columns [list [lrepeat 8 [unitpart 63]]]] [devicelines lp_bound_block]
} -result {none 1024}
test bound-block-garbled {a part whose row has no fingers} {
    refused lp_bound lp::block lp_bound -ring ptap -net vss -ports {d g vss} \
        -columns [list [list {rows {{device nfet_01v8_lvt}}}]]
} {{lp::block: column 0 holds a row with no fingers: device nfet_01v8_lvt} 0 {}}

# MIM ARRAY
test bound-mim-nx-over {17 units across} {
    refused lp_bound lp::mimarray lp_bound -nx 17 -ny 2 -size 2
} {{lp::mimarray: -nx 17 is over 16, the most units across an array} 0 {}}
test bound-mim-ny-over {17 units up} {
    refused lp_bound lp::mimarray lp_bound -nx 2 -ny 17 -size 2
} {{lp::mimarray: -ny 17 is over 16, the most units up an array} 0 {}}
test bound-mim-ratio-over {a ratio term of 257} {
    refused lp_bound lp::mimarray lp_bound -nx 16 -ny 16 -size 2 -ratio 257
} {{lp::mimarray: -ratio 257 is over 256, the most units of an array} 0 {}}
test bound-mim-huge {a MiM array of 400 by 400 units} {
    refused lp_bound lp::mimarray lp_bound -nx 400 -ny 400 -size 2
} {{lp::mimarray: -nx 400 is over 16, the most units across an array} 0 {}}
test bound-mim-most {16 by 16 units, one capacitor of ratio 256} -body {
    list [refusal lp::mimarray lp_bound_mim -nx 16 -ny 16 -size 2 -ratio 256 -dummies 0] [devicelines lp_bound_mim]
} -result {none 256}

# RESISTOR ARRAY
test bound-res-strips-over {a resistor of 129 strips} {
    refused lp_bound lp::resarray lp_bound -units {2 129}
} {{lp::resarray: -units 129 is over 128, the most strips of a resistor} 0 {}}
test bound-res-total-over {257 strips in all} {
    refused lp_bound lp::resarray lp_bound -units {128 128 1}
} {{lp::resarray: -units {128 128 1} makes 257 strips, over 256, the most strips of an array} 0 {}}
test bound-res-resistors-over {17 resistors} {
    refused lp_bound lp::resarray lp_bound -units [lrepeat 17 2]
} {{lp::resarray: -units {2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2} names 17 resistors, over 16, the most resistors of an array} 0 {}}
test bound-res-huge {a resistor array of 20000 and 2 strips} {
    refused lp_bound lp::resarray lp_bound -units {20000 2}
} {{lp::resarray: -units 20000 is over 128, the most strips of a resistor} 0 {}}
test bound-res-most {two resistors of 128 strips, 256 in all} -body {
    list [refusal lp::resarray lp_bound_res -units {128 128}] [devicelines lp_bound_res]
} -result {none 258}
test bound-res-resistors-most {16 resistors} {
    refusal lp::resarray lp_bound_resistors -units [lrepeat 16 2]
} none
