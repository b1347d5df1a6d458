namespace import -force tcltest::*

# INPUT CHECKS
test diode-type {a diode type that does not exist} {
    refusal lp::diode lp_test_diode -type zener
} {lp::diode: -type zener is not one of pw2nd pd2nw}
test diode-grid {a width two nanometres off the grid} {
    refusal lp::diode lp_test_diode -w 6.002
} {lp::diode: -w 6.002 is off the 5 nm grid}
test diode-narrow {a plate one grid step under the least, 0.29 um} {
    refused lp_test_diode lp::diode lp_test_diode -w 0.285
} {{lp::diode: -w 0.285 is outside 0.29 to 100 um, from one contact to the widest plate we draw} 0 {}}
test diode-narrowest {a plate 0.29 um wide, one contact across} {
    refusal lp::diode lp_test_diode_narrowest -w 0.29
} none
test diode-long {a plate one grid step over 100 um long} {
    refused lp_test_diode lp::diode lp_test_diode -l 100.005
} {{lp::diode: -l 100.005 is outside 0.29 to 100 um, from one contact to the widest plate we draw} 0 {}}
test diode-longest {a plate 100 um long} {
    refusal lp::diode lp_test_diode_longest -l 100
} none
test diode-net {a net name Magic would not keep} {
    refusal lp::diode lp_test_diode -net {i n}
} {lp::diode: -net 'i n' is not a net name, a letter followed by letters, digits and underscores}
test diode-net-rail {the plate on the ring's net written in capitals} {
    refusal lp::diode lp_test_diode -net VSS
} {lp::diode: -net and -rail are one net VSS, which would short the diode}
test diode-kit {a made-up kit} {
    refusal lp::diode lp_test_diode -kit nokit
} {lp::diode: -kit nokit is not a kit lieprim draws for (only sky130)}
test diode-name {a cell name keeps its own message} {
    refusal lp::diode lp_test!
} {lp::diode: cell name 'lp_test!' is not a letter followed by letters, digits and underscores}

# DRAWN DIODES
# The port line and device lines of a drawn cell's subcircuit, then the
# device lines of its record
proc diodeviews {name} {
    set lines {}
    foreach {path pattern} [list $lp::build/spice/$name.spice {^(\.subckt|x)} $lp::build/records/$name.rec {^device }] {
        set in [open $path]
        foreach line [split [read $in] \n] {
            if {[regexp $pattern $line]} {
                lappend lines $line
            }
        }
        close $in
    }
    return $lines
}
test diode-pw2nd {an n+ plate in a p-tap ring: anode on the ring's vss, cathode on the plate} -setup {
    lp::diode lp_test_diode_pw2nd -type pw2nd -w 6 -l 6 -net in
} -body {
    diodeviews lp_test_diode_pw2nd
} -result {{.subckt lp_test_diode_pw2nd in vss} {xd_1 vss in sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24} {device d1 diode_pw2nd_05v5 body {0.000 0.000 6.000 6.000} w 6 l 6 anode vss cathode in}}
test diode-pd2nw {a p+ plate in an n-well ring: anode on the plate, cathode on the ring's vdd} -setup {
    lp::diode lp_test_diode_pd2nw -type pd2nw -w 6 -l 6 -net in
} -body {
    diodeviews lp_test_diode_pd2nw
} -result {{.subckt lp_test_diode_pd2nw in vdd} {xd_1 in vdd sky130_fd_pr__diode_pd2nw_05v5 area=36 perim=24} {device d1 diode_pd2nw_05v5 body {0.000 0.000 6.000 6.000} w 6 l 6 anode in cathode vdd}}

# Unequal sides, so that a swap of w and l shows, and nets of our own
test diode-sides {a plate 4 um wide and 7 um long on nets pad and gnd} -setup {
    lp::diode lp_test_diode_sides -type pw2nd -w 4 -l 7 -net pad -rail gnd
} -body {
    diodeviews lp_test_diode_sides
} -result {{.subckt lp_test_diode_sides pad gnd} {xd_1 gnd pad sky130_fd_pr__diode_pw2nd_05v5 area=28 perim=22} {device d1 diode_pw2nd_05v5 body {0.000 0.000 4.000 7.000} w 4 l 7 anode gnd cathode pad}}
test diode-sides-turned {a p+ plate 7 um wide and 4 um long} -setup {
    lp::diode lp_test_diode_turned -type pd2nw -w 7 -l 4 -net pad
} -body {
    diodeviews lp_test_diode_turned
} -result {{.subckt lp_test_diode_turned pad vdd} {xd_1 pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=28 perim=22} {device d1 diode_pd2nw_05v5 body {0.000 0.000 7.000 4.000} w 7 l 4 anode pad cathode vdd}}

# THE RECORD OF A DIODE
# lp::diode_fields on .ext lines written here, in the units of a saved cell:
# 5 nm in the .ext and 10 nm in the .mag. A 6 um square plate is
# a=1440000 p=4800, and an L of 6 by 3 um under 3 by 3 um is 27 um2 with
# the same 24 um perimeter as its bounding box.
proc platefields {parameters terminals rects} {
    set um [list apply {{scale box} {
        lmap v $box {format %.3f [expr {$v * $scale / 1000.0}]}
    }} 10.0]
    set line "device msubckt sky130_fd_pr__diode_pw2nd_05v5 0 0 1 1 $parameters $terminals"
    lp::diode_fields lp_case $line diode_pw2nd_05v5 ndiode [dict create ndiode $rects] 0 0 5.0 10.0 $um
}
set square {{0 0 600 600}}
set corner {{0 0 600 300} {0 300 300 600}}
set terminals {"None" "in" 4704 0 "vss" 0 0}
test diode-record-square {a square plate gives its box, sides and nets} {
    platefields {a=1440000 p=4800} $terminals $square
} {{0 0 600 600} d {diode_pw2nd_05v5 body {0.000 0.000 6.000 6.000} w 6 l 6 anode vss cathode in}}
test diode-record-corner {an L-shaped plate is no rectangle} -body {
    platefields {a=1080000 p=4800} $terminals $corner
} -returnCodes error -result {lp::record: lp_case.ext diode at 0 0 is no rectangle: its plate spans 6.0 by 6.0 um, and Magic gives an area of 27 um2 and a perimeter of 24 um}
test diode-record-area-step {an area one .ext unit over the square's} -body {
    platefields {a=1440001 p=4800} $terminals $square
} -returnCodes error -result {lp::record: lp_case.ext diode at 0 0 is no rectangle: its plate spans 6.0 by 6.0 um, and Magic gives an area of 36 um2 and a perimeter of 24 um}
test diode-record-perimeter-step {a perimeter one .ext unit over the square's} -body {
    platefields {a=1440000 p=4801} $terminals $square
} -returnCodes error -result {lp::record: lp_case.ext diode at 0 0 is no rectangle: its plate spans 6.0 by 6.0 um, and Magic gives an area of 36 um2 and a perimeter of 24.005 um}
foreach {name parameters count} {
    no-area p=4800 7
    no-perimeter a=1440000 7
    area-garbled {a=1440000x p=4800} 7
    perimeter-garbled {a=1440000 p=nan} 7
    short {a=1440000 p=4800} 6
    long {a=1440000 p=4800} 8
} {
    test diode-record-$name "a garbled .ext diode line: $parameters with $count terminal words" -body [list apply {{parameters count} {
        global square
        set words [lrange {"None" "in" 4704 0 "vss" 0 0 "sub" 0 0} 0 [expr {$count - 1}]]
        platefields $parameters $words $square
    }} $parameters $count] -returnCodes error -match glob -result {lp::record: lp_case.ext device line not understood: device msubckt sky130_fd_pr__diode_pw2nd_05v5 *}
}

# THE KIT'S KLAYOUT DECK
# Both types at 6 um and at the least plate, in one GDS with a metal1 sliver
# 0.1 um wide as the deck's own control
test diode-deck {the kit's KLayout deck finds nothing on either type and fails the control} -setup {
    set cells [list \
        [lp::diode lp_test_deck_pw2nd -type pw2nd -w 6 -l 6 -net in] \
        [lp::diode lp_test_deck_pd2nw -type pd2nw -w 6 -l 6 -net in] \
        [lp::diode lp_test_deck_pw2nd_least -type pw2nd -w 0.29 -l 0.29 -net in] \
        [lp::diode lp_test_deck_pd2nw_least -type pd2nw -w 0.29 -l 0.29 -net in]]
    load lp_test_diode_control -silent
    box values 0um 0um 0.1um 2um
    paint metal1
    lappend cells lp_test_diode_control
    load lp_test_diode_deck -silent
    foreach cell $cells index [lp::range [llength $cells]] {
        getcell $cell child ll parent [lp::u [expr {$index * 15000}]] 0um
    }
    file mkdir $lp::build/gds
    gds write $lp::build/gds/lp_test_diode_deck.gds
} -body {
    deckitems lp_test_diode_deck
} -result lp_test_diode_control:m1.1
