namespace import -force tcltest::*

# PARTS
proc nunit {name gate drain source args} {
    lp::unitpart -device nfet_01v8_lvt -w 1 -l 0.5 -units 1 -name $name -gate $gate \
        -drain $drain -source $source -bulk vss {*}$args
}
set mirrorpart [lp::mirrorpart -device nfet_01v8_lvt -w 1 -l 0.5 -units 1 -ratio {2 6} -rows 3 \
    -drains {a b c} -source vss -taps 2]

# Lines of a built file
proc built {folder name extension} {
    set in [open $lp::build/$folder/$name.$extension]
    set text [read $in]
    close $in
    return [split [string trim $text] \n]
}

# DRAWN BLOCK
# Two columns: a mirror in three rows with a tap strip after the second,
# then two devices; a device on its own source ns beside the mirror
test block-two-columns {ports in the given order, one line a finger, nets as named} -setup {
    lp::block lp_block_two -ring ptap -net vss -ports {a b c d e f ns vss} -columns [list \
        [list $mirrorpart] \
        [list [nunit m1 f d vss] [nunit m2 f e ns]]]
} -body {
    set lines [built spice lp_block_two spice]
    set devices [lmap line [lrange $lines 2 end-1] {lrange $line 1 4}]
    list [lindex $lines 1] [llength $devices] [lsort -unique $devices]
} -result {{.subckt lp_block_two a b c d e f ns vss} 32 {{a a vss vss} {b a vss vss} {c a vss vss} {d f vss vss} {e f ns vss} {ns ns ns vss} {vss vss vss vss}}}

test block-arrays {the record names one array a part, each around its own rows} -body {
    set arrays [lmap line [built records lp_block_two rec] {
        expr {[lindex $line 0] eq "array" ? [lindex $line 1] : [continue]}
    }]
    set inside {}
    foreach line [built records lp_block_two rec] {
        if {[lindex $line 0] ne "device"} continue
        lassign [dict get [lrange $line 3 end] gate] x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2}]
        set y [expr {($y0 + $y1) / 2}]
        set holders 0
        foreach box $arrays {
            lassign $box a0 b0 a1 b1
            incr holders [expr {$x > $a0 && $x < $a1 && $y > $b0 && $y < $b1}]
        }
        lappend inside $holders
    }
    list [llength $arrays] [lsort -unique $inside]
} -result {3 1}

test block-extracted {the record, read from Magic's extraction, holds the named nets and ns apart from vss} -body {
    set nets {}
    foreach line [built records lp_block_two rec] {
        if {[lindex $line 0] eq "device"} {
            set fields [lrange $line 3 end]
            lappend nets {*}[lmap key {d g s b} {dict get $fields $key}]
        }
    }
    lsort -unique $nets
} -result {a b c d e f ns vss}

# INPUT CHECKS
test block-ring-type {an unknown ring type is refused} {
    refusal lp::block lp_test -ring pwell -net vss -ports {a vss} -columns [list [list [nunit m1 a a vss]]]
} {lp::block: -ring pwell is not one of ptap nwell}
test block-no-columns {no column is refused} {
    refusal lp::block lp_test -net vss -ports {vss}
} {lp::block: -columns is empty}
test block-no-rows {a part without rows is refused} {
    refusal lp::block lp_test -net vss -ports {vss} -columns {{{taps 0}}}
} {lp::block: column 0 holds a part with no rows: taps 0}
test block-net-twice {a net in two columns is refused} {
    refusal lp::block lp_test -net vss -ports {a b vss} -columns [list \
        [list [nunit m1 a a vss]] [list [nunit m2 a b vss]]]
} {lp::block: net a sits in columns 0 and 1}
test block-port-missing {a net that -ports leaves out is refused} {
    refusal lp::block lp_test -net vss -ports {vss} -columns [list [list [nunit m1 a a vss]]]
} {lp::block: net a of column 0 is not in -ports {vss}}
test block-port-unused {a port with no track is refused} {
    refusal lp::block lp_test -net vss -ports {a z vss} -columns [list [list [nunit m1 a a vss]]]
} {lp::block: port z has no track in any column}
test block-port-repeated {a port named twice is refused} {
    refusal lp::block lp_test -net vss -ports {a a vss} -columns [list [list [nunit m1 a a vss]]]
} {lp::block: -ports {a a vss} names a net twice}
test block-ring-net-port {a ring net that -ports leaves out is refused} {
    refusal lp::block lp_test -net vss -ports {a} -columns [list [list [nunit m1 a a vss]]]
} {lp::block: -net vss is not in -ports {a}}
test block-ring-net-unused {a ring net that no column reaches is refused} {
    refusal lp::block lp_test -net w -ports {a vss w} -columns [list [list [nunit m1 a a vss]]]
} {lp::block: port w has no track in any column}
test block-leaves-nothing {a refused block leaves no cell and no file} -body {
    refusal lp::block lp_gone -net vss -ports {a z vss} -columns [list [list [nunit m1 a a vss]]]
    list [cellname list exists lp_gone] [llength [glob -nocomplain $lp::build/*/lp_gone.*]]
} -result {0 0}
test unitpart-drain-source {a device with drain and source on one net is refused} {
    refusal nunit m1 a vss vss
} {lp::unitpart: -drain and -source are both vss}
test unitpart-net-name {a net that is no name is refused} {
    refusal nunit m1 a 1d vss
} {lp::unitpart: -drain '1d' is not a net name, a letter followed by letters, digits and underscores}
test mirrorpart-drains-count {a drain list that does not match the groups is refused} {
    refusal lp::mirrorpart -device nfet_01v8_lvt -w 1 -l 0.5 -ratio {2 6} -drains {a b} -source vss
} {lp::mirrorpart: -drains {a b} names 2 nets for 3 groups}
test mirrorpart-drains-repeat {a drain on the source net is refused} {
    refusal lp::mirrorpart -device nfet_01v8_lvt -w 1 -l 0.5 -units 2 -ratio 1 -drains {a vss} -source vss
} {lp::mirrorpart: -drains {a vss} and -source vss repeat a net}
test mirrorpart-taps {a tap spacing that is no count is refused} {
    refusal lp::mirrorpart -device nfet_01v8_lvt -w 1 -l 0.5 -units 2 -ratio 1 -drains {a b} -source vss -taps 0x2
} {lp::mirrorpart: -taps 0x2 is not a whole number of at least 1}
test row-inner-outer-drawn {an inner net on an outer column is refused when the row is drawn} {
    refusal lp::block lp_test -net vss -ports {g s vss} -columns [list [list [lp::rowpart \
        -device nfet_01v8_lvt -w 1 -l 0.5 -fingers {{m1 g} {m1 g}} -sd {s a s} \
        -topgate g -top {s} -inner {s a} -source s -bulk vss]]]
} {lp::row: inner net s is on an outer column}
